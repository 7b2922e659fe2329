# ------------------------------------------------------------------
# topology.tcl   kiln_opamp devices and their nets
# ------------------------------------------------------------------

namespace eval topology {
    variable ports {VDD VSS INP INN OUT IBIAS}

    # Transistor nets are drain gate source bulk. A resistor is the two
    # ends, its body sits on VSS. A capacitor is top plate, bottom plate.
    variable devices {
        MB    nfet  {IBIAS IBIAS VSS VSS}
        MBN   nfet  {nbp IBIAS VSS VSS}
        MPB   pfet  {nbp nbp VDD VDD}
        MPD5  pfet  {nt nbp VDD VDD}
        MD5   nfet  {nt nt VSS VSS}
        M5    nfet  {tail nt VSS VSS}
        M1    nfet  {d1 INN tail VSS}
        M2    nfet  {X INP tail VSS}
        MDP   nfet  {VSS VSS VSS VSS}
        M3    pfet  {d1 d1 VDD VDD}
        M4    pfet  {X d1 VDD VDD}
        MDL   pfet  {VDD VDD VDD VDD}
        MP    pfet  {OUT X VDD VDD}
        MN    nfet  {OUT Y VSS VSS}
        RF    res   {X Y}
        CF    mim   {X Y}
        MFX   pfet  {X fd VDD VDD}
        MFY   nfet  {Y sv VSS VSS}
        MPR   pfet  {sv XR VDD VDD}
        MNR   nfet  {YR YR VSS VSS}
        RFR   res   {XR YR}
        MFXR  pfet  {XR fd VDD VDD}
        MFYR  nfet  {YR sv VSS VSS}
        MQR   pfet  {YR nbp VDD VDD}
        MSK   nfet  {sv IBIAS VSS VSS}
        MFC   nfet  {fd sv VSS VSS}
        MFD   pfet  {fd fd VDD VDD}
        CS    mim   {sv VSS}
        CC    mim   {X nc}
        RZ    res   {nc OUT}
    }

    variable models {
        nfet  sky130_fd_pr__nfet_01v8
        pfet  sky130_fd_pr__pfet_01v8
        mim   sky130_fd_pr__cap_mim_m3_1
    }

    proc names {} {
        variable devices
        set result {}
        foreach {name kind nets} $devices { lappend result $name }
        return $result
    }

    proc kind {name} {
        variable devices
        foreach {n kind nets} $devices {
            if {$n eq $name} { return $kind }
        }
        error "topology: no device $name"
    }

    proc nets {name} {
        variable devices
        foreach {n kind nets} $devices {
            if {$n eq $name} { return $nets }
        }
        error "topology: no device $name"
    }
}
