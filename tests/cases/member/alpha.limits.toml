# ------------------------------------------------------------------
# alpha.limits.toml   rows on ol, supply and the cell's area
# ------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[spec]]
name   = "gbw"
figure = "ol.gbw_mhz"
min    = 8
unit   = "MHz"

[[spec]]
name   = "gbw_prediction"
figure = "ol.gbw_pred_err_pct"
max    = 20
unit   = "%"

[[spec]]
name   = "supply_current"
figure = "supply.idd_ua"
max    = 400
unit   = "uA"

[[spec]]
name    = "area"
figure  = "kiln_opamp.area_um2"
max     = 15000
unit    = "um2"
stretch = true
