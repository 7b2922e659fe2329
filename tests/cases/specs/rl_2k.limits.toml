# ------------------------------------------------------------------
# rl_2k.limits.toml   rows of family member rl_2k
# ------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

# ==================================================================
# Corners
# ==================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.8
temp    = 125
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.8
temp    = -40
res     = "low"
cap     = "low"

# ==================================================================
# Binding rows
# ==================================================================

[[spec]]
name   = "dc_gain"
figure = "ol.gain_db"
min    = 60
unit   = "dB"
about  = "open-loop DC gain at mid-rail output, R_L = 2 kOhm to 0.9 V, C_L = 10 pF"

[[spec]]
name   = "gbw"
figure = "ol.gbw_mhz"
min    = 5
unit   = "MHz"
about  = "unity-gain frequency of the open-loop gain, same load"

[[spec]]
name   = "phase_margin"
figure = "ol.pm_deg"
min    = 60
unit   = "deg"
about  = "phase margin of the loop gain at beta = 1, same load"

[[spec]]
name   = "supply_current"
figure = "supply.idd_ua"
max    = 400
unit   = "uA"
about  = "total current from VDD in unity-gain feedback at 0.9 V, bias reference included"

[[spec]]
name   = "range_low"
figure = "range.low_vs_mid_db"
min    = -6
unit   = "dB"
about  = "open-loop gain with the output held at 0.2 V, relative to the gain at 0.9 V"

[[spec]]
name   = "range_high"
figure = "range.high_vs_mid_db"
min    = -6
unit   = "dB"
about  = "open-loop gain with the output held at 1.6 V, relative to the gain at 0.9 V"

[[spec]]
name      = "offset_sigma"
figure    = "offset.vos_mv"
samples   = 40
statistic = "sigma"
max       = 2
unit      = "mV"
corners   = ["tt", "ss_hot", "ff_cold"]
about     = "input offset voltage in unity-gain feedback at 0.9 V, 40 fixed-seed mismatch samples"

[[spec]]
name   = "gbw_prediction"
figure = "ol.gbw_pred_err_pct"
max    = 20
unit   = "%"
about  = "magnitude of the difference between the sizing tool's predicted GBW and the simulated one"

[[spec]]
name   = "pm_prediction"
figure = "ol.pm_pred_err_pct"
max    = 20
unit   = "%"
about  = "magnitude of the difference between the sizing tool's predicted phase margin and the simulated one"

[[spec]]
name   = "two_load_rout"
figure = "twoload.rout_err_pct"
max    = 10
unit   = "%"
about  = "R_out from the two-load method at 10 kOhm and 2 kOhm against the output-impedance bench"

[[spec]]
name   = "two_load_aol"
figure = "twoload.aol_err_db"
max    = 1
unit   = "dB"
about  = "A_OL from the two-load method against the unloaded open-loop gain"

# ==================================================================
# Stretch rows
# ==================================================================

[[spec]]
name    = "phase_margin_70"
figure  = "ol.pm_deg"
min     = 70
unit    = "deg"
stretch = true
about   = "phase margin at beta = 1"

[[spec]]
name    = "psrr_1k"
figure  = "psrr.psrr_db"
min     = 60
unit    = "dB"
stretch = true
about   = "rejection of VDD ripple at 1 kHz, unity-gain feedback"

[[spec]]
name    = "cmrr_1k"
figure  = "cmrr.cmrr_db"
min     = 60
unit    = "dB"
stretch = true
about   = "common-mode rejection at 1 kHz"

[[spec]]
name    = "noise_1m"
figure  = "noise.en_nv"
max     = 20
unit    = "nV/rtHz"
stretch = true
about   = "input-referred voltage noise density at 1 MHz"

[[spec]]
name    = "slew_rise"
figure  = "slew.rise_v_us"
min     = 5
unit    = "V/us"
stretch = true
about   = "rising output slew rate, inverting gain of -1 about 0.9 V, output step 0.4 V to 1.4 V"

[[spec]]
name    = "slew_fall"
figure  = "slew.fall_v_us"
min     = 5
unit    = "V/us"
stretch = true
about   = "falling output slew rate, inverting gain of -1 about 0.9 V, output step 1.4 V to 0.4 V"

[[spec]]
name    = "area"
figure  = "kiln_opamp.area_um2"
max     = 15000
unit    = "um2"
stretch = true
about   = "cell area from the layout"
