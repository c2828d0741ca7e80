"""coxpump: grid-placed layout primitives and low-power blocks on IHP SG13G2."""
