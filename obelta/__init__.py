"""obelta: sizing, layout and sign-off of analog blocks on IHP SG13G2 3.3 V devices."""

__version__ = "0.1.0"
