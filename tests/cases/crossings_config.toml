# ----------------------------------------------------------------------------
# crossings_config.toml : two corners and three rows for the record tests
# ----------------------------------------------------------------------------
kind = "models"
kit  = "ihp-sg13g2"

[models]
no_liberty = "test case"

[[corner]]
name    = "ss_cold_high"
process = "ss"
vdd     = 1.32
temp    = -40
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[corner]]
name    = "ff_wcs_hot"
process = "ff"
vdd     = 1.08
temp    = 85
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[spec]]
name    = "switch_ron.ss_cold_high"
figure  = "sw_ron.ron_kohm"
max     = 20
unit    = "kohm"
corners = ["ss_cold_high"]

[[spec]]
name    = "hold_droop_cm.ff_wcs_hot"
figure  = "hold_droop.droop_cm_lsb"
max     = 0.1
unit    = "LSB"
corners = ["ff_wcs_hot"]
at      = {vdiff = [-0.95, 0, 0.95]}

[[spec]]
name    = "bridge_step.ff_wcs_hot"
figure  = "cdac_step.dnl_main_lsb"
min     = 0.1
max     = 0.45
unit    = "LSB"
corners = ["ff_wcs_hot"]
