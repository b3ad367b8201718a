# ============================================================================
# groups.toml    Matched groups of the layout check cases
# ============================================================================
# The cells are drawn by write_cases.py in the same folder.

tolerance = 0.1     # um

[[group]]
name    = "pair"
axis    = "vertical"
devices = { MP = "pair_p", MN = "pair_n" }

[[group]]
name    = "mirror"
axis    = "point"
devices = { MX = "mirror", MR = "mirror" }
