* {{ pairs }} pairs of R's halves, {{ segments }} rppd segments each, with the kit's local
* mismatch: the spread of the halves' ratio against the hand sizing's estimate
.lib cornerRES.lib res_typ_mismatch
.temp 27
.option seed={{ seed }}
{% for index in range(pairs) %}{% for half in "ab" %}V{{ half }}{{ index }} {{ half }}{{ index }}_0 0 1
{% for segment in range(segments) %}XR{{ half }}{{ index }}_{{ segment }} {{ half }}{{ index }}_{{ segment }} {{ "0" if segment == segments - 1 else half ~ index ~ "_" ~ (segment + 1) }} 0 rppd w={{ w_um }}u l={{ l_um }}u b=0
{% endfor %}{% endfor %}{% endfor %}
.control
op
let apart = vector({{ pairs }})
{% for index in range(pairs) %}let apart[{{ index }}] = i(va{{ index }}) / i(vb{{ index }}) - 1
{% endfor %}let centre = mean(apart)
let halves_pct = sqrt(mean((apart - centre) * (apart - centre))) * 100
print halves_pct
quit
.endc
.end
