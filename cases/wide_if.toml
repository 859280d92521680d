# ============================================================================
# wide_if.toml  Wide-IF tuning case of lf4
# ============================================================================
# bidpoly tune cases/wide_if.toml --fc 57.3MHz --bw 22.4MHz

[case]
block  = "build/lf4"
irr_db = 35
view   = "schematic"

[tune]
# written by bidpoly.tune (bidpoly tune); the other tables are the case's own
fc_hz        = 57300000.0
bw_hz        = 22400000.0
iba_a        = 1.2249493e-05
ibb_a        = 2.1119529e-05
corner       = "typ"
view         = "schematic"
c_wire_f     = [0.0, 0.0, 0.0, 0.0]
model        = "bidpoly 0.1.0; tables format 1, sweep 42e34efccac1; kit Unreleased 2024-10-14 models:9fa9c97642dfd867"
fc_model_hz  = 57300000.0
bw_model_hz  = 22400000.0
irr_model_db = 74.2097
