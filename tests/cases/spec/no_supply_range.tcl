# spec test case: the reference load without supply_range
set spec {
    vdd          1.8
    rload        10e3
    vload        0.9
    cload        10e-12
    beta         1
    ibias        10e-6
    limits       signoff/opamp.limits.toml
}
