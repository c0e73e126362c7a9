# danpong_half from the kit's device generators, run from the project root with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/danpong_half.tcl

# device table: name, type, w, l, ng, drain, gate, source, bulk
set devices {
    XOTAN/XM1    nmos  64   0.5  8  XOTAN/FA  INM       TAILN     VSS
    XOTAN/XM2    nmos  64   0.5  8  XOTAN/FB  INP       TAILN     VSS
    XOTAN/XM3    nmos  32   0.5  4  XOTAN/CD  INP       CTAILN    VSS
    XOTAN/XM4    nmos  32   0.5  4  XOTAN/CD  INM       CTAILN    VSS
    XOTAN/XMPD   pmos  20   2    2  XOTAN/CD  XOTAN/CD  VDD       VDD
    XOTAN/XMKA   nmos  0.3  40   1  XOTAN/CD  VBNC      VSS       VSS
    XOTAN/XMT1   pmos  40   2    4  XOTAN/FA  XOTAN/CD  VDD       VDD
    XOTAN/XMT2   pmos  40   2    4  XOTAN/FB  XOTAN/CD  VDD       VDD
    XOTAN/XMT3   pmos  9.7  2    1  XOTAN/ST  XOTAN/CD  VDD       VDD
    XOTAN/XM5    pmos  48   0.4  4  XOTAN/NB  CAPN      XOTAN/ST  XOTAN/ST
    XOTAN/XM6    pmos  48   0.4  4  XOTAN/NA  VZ        XOTAN/ST  XOTAN/ST
    XOTAN/XMC1   pmos  24   1    2  XOTAN/OA  VBPC      XOTAN/FA  VDD
    XOTAN/XMC2   pmos  24   1    2  OUTN      VBPC      XOTAN/FB  VDD
    XOTAN/XMNC1  nmos  7    1    1  XOTAN/OA  VBNC      XOTAN/NA  VSS
    XOTAN/XMNC2  nmos  7    1    1  OUTN      VBNC      XOTAN/NB  VSS
    XOTAN/XMN1   nmos  16   2    2  XOTAN/NA  XOTAN/OA  VSS       VSS
    XOTAN/XMN2   nmos  16   2    2  XOTAN/NB  XOTAN/OA  VSS       VSS
    XOTAN/XMPDT  pmos  0.3  1    1  XOTAN/CD  ENH       VDD       VDD
    XOTAN/XMTT   pmos  0.3  1    1  TAILN     ENH       VDD       VDD
    XOTAN/XMTC   pmos  0.3  1    1  CTAILN    ENH       VDD       VDD
    XOTAN/XMTA   pmos  0.3  1    1  XOTAN/FA  ENH       VDD       VDD
    XOTAN/XMTB   pmos  0.3  1    1  XOTAN/FB  ENH       VDD       VDD
    XOTAN/XMTO   pmos  0.3  1    1  XOTAN/OA  ENH       VDD       VDD
    XOTAN/XMTS   nmos  0.3  1    1  XOTAN/ST  ENHB      VSS       VSS

    XOTAP/XM1    pmos  112  0.4  8  XOTAP/FA  INM       TAILP     VDD
    XOTAP/XM2    pmos  112  0.4  8  XOTAP/FB  INP       TAILP     VDD
    XOTAP/XM3    pmos  56   0.4  4  XOTAP/CD  INP       CTAILP    VDD
    XOTAP/XM4    pmos  56   0.4  4  XOTAP/CD  INM       CTAILP    VDD
    XOTAP/XMND   nmos  20   2    2  XOTAP/CD  XOTAP/CD  VSS       VSS
    XOTAP/XMKA   pmos  0.3  40   1  XOTAP/CD  VBPC      VDD       VDD
    XOTAP/XMB1   nmos  40   2    4  XOTAP/FA  XOTAP/CD  VSS       VSS
    XOTAP/XMB2   nmos  40   2    4  XOTAP/FB  XOTAP/CD  VSS       VSS
    XOTAP/XMB3   nmos  6.75 2    1  XOTAP/ST  XOTAP/CD  VSS       VSS
    XOTAP/XM5    nmos  12   0.5  2  XOTAP/PB  CAPP      XOTAP/ST  VSS
    XOTAP/XM6    nmos  12   0.5  2  XOTAP/PA  VZ        XOTAP/ST  VSS
    XOTAP/XMC1   nmos  7    1    1  XOTAP/OA  VBNC      XOTAP/FA  VSS
    XOTAP/XMC2   nmos  7    1    1  OUTP      VBNC      XOTAP/FB  VSS
    XOTAP/XMPC1  pmos  32   1    4  XOTAP/OA  VBPC      XOTAP/PA  VDD
    XOTAP/XMPC2  pmos  32   1    4  OUTP      VBPC      XOTAP/PB  VDD
    XOTAP/XMP1   pmos  32   2    4  XOTAP/PA  XOTAP/OA  VDD       VDD
    XOTAP/XMP2   pmos  32   2    4  XOTAP/PB  XOTAP/OA  VDD       VDD
    XOTAP/XMNDT  nmos  0.3  1    1  XOTAP/CD  ENHB      VSS       VSS
    XOTAP/XMTT   nmos  0.3  1    1  TAILP     ENHB      VSS       VSS
    XOTAP/XMTC   nmos  0.3  1    1  CTAILP    ENHB      VSS       VSS
    XOTAP/XMTA   nmos  0.3  1    1  XOTAP/FA  ENHB      VSS       VSS
    XOTAP/XMTB   nmos  0.3  1    1  XOTAP/FB  ENHB      VSS       VSS
    XOTAP/XMTO   nmos  0.3  1    1  XOTAP/OA  ENHB      VSS       VSS
    XOTAP/XMTS   pmos  0.3  1    1  XOTAP/ST  ENH       VDD       VDD

    XSW/XSZN     nmos  2    0.45 1  INM       ZERO      INP       VSS
    XSW/XSZP     pmos  4    0.4  1  INM       ZEROB     INP       VDD
    XSW/XDMN     nmos  1    0.45 1  INM       ZEROB     INM       VSS
    XSW/XDMP     pmos  2    0.4  1  INM       ZERO      INM       VDD
    XSW/XSSN     nmos  2    0.45 1  INM       SIG       INN       VSS
    XSW/XSSP     pmos  4    0.4  1  INM       SIGB      INN       VDD
    XSW/XIMN     nmos  0.5  0.45 1  INM       ENHB      INP       VSS
    XSW/XIMP     pmos  1    0.4  1  INM       ENH       INP       VDD
    XSW/XONZN    nmos  1    0.45 1  CAPN      ZERO      OUTN      VSS
    XSW/XONZP    pmos  2    0.4  1  CAPN      ZEROB     OUTN      VDD
    XSW/XONSN    nmos  1    0.45 1  X         SIG       OUTN      VSS
    XSW/XONSP    pmos  2    0.4  1  X         SIGB      OUTN      VDD
    XSW/XDXNN    nmos  0.5  0.45 1  X         SIGB      X         VSS
    XSW/XDXNP    pmos  1    0.4  1  X         SIG       X         VDD
    XSW/XDNN     nmos  0.5  0.45 1  CAPN      ZEROB     CAPN      VSS
    XSW/XDNP     pmos  1    0.4  1  CAPN      ZERO      CAPN      VDD
    XSW/XOPZN    nmos  1    0.45 1  CAPP      ZERO      OUTP      VSS
    XSW/XOPZP    pmos  2    0.4  1  CAPP      ZEROB     OUTP      VDD
    XSW/XOPSN    nmos  1    0.45 1  X         SIG       OUTP      VSS
    XSW/XOPSP    pmos  2    0.4  1  X         SIGB      OUTP      VDD
    XSW/XDXPN    nmos  0.5  0.45 1  X         SIGB      X         VSS
    XSW/XDXPP    pmos  1    0.4  1  X         SIG       X         VDD
    XSW/XDPN     nmos  0.5  0.45 1  CAPP      ZEROB     CAPP      VSS
    XSW/XDPP     pmos  1    0.4  1  CAPP      ZERO      CAPP      VDD
    XSW/XPNN     nmos  1    0.45 1  CAPN      ENHB      VZ        VSS
    XSW/XPNP     pmos  2    0.4  1  CAPN      ENH       VZ        VDD
    XSW/XPPN     nmos  1    0.45 1  CAPP      ENHB      VZ        VSS
    XSW/XPPP     pmos  2    0.4  1  CAPP      ENH       VZ        VDD
    XSW/XKNN     nmos  0.5  0.45 1  OUTN      ENHB      VZ        VSS
    XSW/XKNP     pmos  1    0.4  1  OUTN      ENH       VZ        VDD
    XSW/XKPN     nmos  0.5  0.45 1  OUTP      ENHB      VZ        VSS
    XSW/XKPP     pmos  1    0.4  1  OUTP      ENH       VZ        VDD

    XST/XMS0     pmos  8    4    1  XST/TS    VBP       VDD       VDD
    XST/XMSP     pmos  16   1    1  XST/DP    INP       XST/TS    VDD
    XST/XMSW     pmos  16   1    1  XST/DN    VMID      XST/TS    VDD
    XST/XMST     nmos  0.3  1    1  XST/TS    ENHB      VSS       VSS
    XST/XFLP     pmos  2    4    1  XST/DP    VBP       VDD       VDD
    XST/XFLN     pmos  2    4    1  XST/DN    VBP       VDD       VDD
    XST/XDN      nmos  2    4    1  XST/DN    XST/DN    VSS       VSS
    XST/XTN      nmos  8.7  4    1  TAILN     XST/DN    VSS       VSS
    XST/XTNC     nmos  4.35 4    1  CTAILN    XST/DN    VSS       VSS
    XST/XDP      nmos  2    4    1  XST/DP    XST/DP    VSS       VSS
    XST/XDPC     nmos  2    4    1  XST/DPP   XST/DP    VSS       VSS
    XST/XDPP     pmos  8    4    1  XST/DPP   XST/DPP   VDD       VDD
    XST/XTP      pmos  42.6 4    1  TAILP     XST/DPP   VDD       VDD
    XST/XTPC     pmos  21.3 4    1  CTAILP    XST/DPP   VDD       VDD
}

# offset capacitors: name, top plate, bottom plate, w, l
set capacitors {
    XSW/XCN  CAPN  VZ  57.5  57.5
    XSW/XCP  CAPP  VZ  57.5  57.5
}

set ports {INP INN X VZ ZERO ZEROB SIG SIGB ENH ENHB VMID VBP VBPC VBNC VDD VSS}

# the switch drives climb on the right of the switch rows, away from the inputs
set right_bus {ZERO ZEROB SIG SIGB ENH ENHB}

# the switch rows face each other across one source and drain channel
set shared_channels [dict create switches_p/sd switches_n/sd]

# spines that keep their neighbouring lanes empty
set spaced_nets {OUTN OUTP INM}

# folding and spacing, um
set widest_finger 14
set unit_gap 0.34
set tap_gap 0.45
set tap_width 0.44
set tap_height 1.0
set track_pitch 0.7
set first_track 1.2
set row_gap 1.0
set well_gap 3.0
set well_margin 0.7

# extra room under a row, um
# The switch rows stand off the sources row, whose outermost gate track is the pMOS
# transconductor's mirror gate (XOTAP/OA). A switch drive next to it kicked OUT at every handover.
set extra_gap [dict create switches_n 3.0]

# rows, bottom to top: name, type, gates up or down, well net, left, centre or an
# earlier row to align with, units
# A unit is {device fraction ?flip?}, {dummy device fraction} for one shorted finger
# shaped like the fingers of that unit, {tap}, or {well net} to start a separate
# well further along the row.
#
# The fold and source rows drive OUTN and OUTP, so they sit right under the switches,
# with the fold row turned down to face the source row. The X dummies sit outside the
# signal switches, because a drive gate next to the INP column kicked the pin.
set rows {
    ties_n nmos up VSS left {
        {tap} {XOTAP/XMNDT 1} {XOTAP/XMTT 1} {XOTAP/XMTC 1} {XOTAP/XMTA 1} {XOTAP/XMTB 1} {XOTAP/XMTO 1}
        {XOTAN/XMTS 1} {XST/XMST 1} {tap}
    }
    ties_p pmos up VDD left {
        {tap} {XOTAN/XMPDT 1} {XOTAN/XMTT 1} {XOTAN/XMTC 1} {XOTAN/XMTA 1} {XOTAN/XMTB 1} {XOTAN/XMTO 1}
        {XOTAP/XMTS 1} {tap}
    }
    mirror pmos up VDD left {
        {tap} {dummy XST/XFLP 1} {XST/XFLP 1} {XST/XMS0 1} {XST/XFLN 1} {dummy XST/XFLP 1} {tap}
        {dummy XST/XDPP 1} {XST/XDPP 1} {tap} {dummy XST/XTP 1/2} {XST/XTP 1/2} {tap} {XST/XTPC 1} {tap} {XST/XTP 1/2} {dummy XST/XTP 1/2} {tap}
    }
    sinks nmos up VSS left {
        {tap} {dummy XST/XTN 1/2} {XST/XTNC 1} {XST/XTN 1/2} {XST/XDN 1} {XST/XTN 1/2} {dummy XST/XTN 1/2} {tap}
        {XOTAN/XMKA 1} {tap}
        {dummy XOTAP/XMB1 1/2} {XOTAP/XMB1 1/2} {XOTAP/XMB2 1/2} {XOTAP/XMND 1} {XOTAP/XMB2 1/2} {XOTAP/XMB1 1/2}
        {XOTAP/XMB3 1} {dummy XOTAP/XMB3 1} {tap}
    }
    inputs pmos up VDD left {
        {tap} {XOTAP/XMKA 1} {tap}
        {dummy XOTAP/XM1 1/8} {XOTAP/XM1 1/8} {XOTAP/XM2 1/8} {XOTAP/XM2 1/8} {XOTAP/XM1 1/8}
        {XOTAP/XM1 1/8} {XOTAP/XM2 1/8} {XOTAP/XM2 1/8} {XOTAP/XM1 1/8} {tap}
        {XOTAP/XM1 1/8} {XOTAP/XM2 1/8} {XOTAP/XM2 1/8} {XOTAP/XM1 1/8}
        {XOTAP/XM1 1/8} {XOTAP/XM2 1/8} {XOTAP/XM2 1/8} {XOTAP/XM1 1/8} {dummy XOTAP/XM1 1/8}
        {XOTAP/XM3 1/4} {XOTAP/XM4 1/4} {XOTAP/XM4 1/4} {XOTAP/XM3 1/4}
        {XOTAP/XM3 1/4} {XOTAP/XM4 1/4} {XOTAP/XM4 1/4} {XOTAP/XM3 1/4} {dummy XOTAP/XM3 1/4} {tap}
        {dummy XST/XMSP 1/2} {XST/XMSP 1/2} {XST/XMSW 1/2} {XST/XMSW 1/2} {XST/XMSP 1/2} {dummy XST/XMSP 1/2} {tap}
        {well XOTAN/ST}
        {tap} {dummy XOTAN/XM5 1/2} {XOTAN/XM5 1/2} {XOTAN/XM6 1/2} {XOTAN/XM6 1/2} {XOTAN/XM5 1/2} {dummy XOTAN/XM5 1/2} {tap}
    }
    fold nmos down VSS left {
        {tap} {dummy XOTAN/XMN1 1/2} {XOTAN/XMN1 1/2} {XOTAN/XMN2 1/2} {XOTAN/XMN2 1/2} {XOTAN/XMN1 1/2} {dummy XOTAN/XMN1 1/2} {tap}
        {dummy XOTAN/XM1 1/4} {XOTAN/XM1 1/4} {XOTAN/XM2 1/4} {XOTAN/XM2 1/4} {XOTAN/XM1 1/4} {tap}
        {XOTAN/XM1 1/4} {XOTAN/XM2 1/4} {XOTAN/XM2 1/4} {XOTAN/XM1 1/4} {dummy XOTAN/XM1 1/4}
        {XOTAN/XM3 1/4} {XOTAN/XM4 1/4} {XOTAN/XM4 1/4} {XOTAN/XM3 1/4}
        {XOTAN/XM3 1/4} {XOTAN/XM4 1/4} {XOTAN/XM4 1/4} {XOTAN/XM3 1/4} {dummy XOTAN/XM3 1/4} {tap}
        {dummy XOTAP/XMC1 1/2} {XOTAP/XMC1 1/2} {XOTAP/XMC2 1/2} {XOTAP/XMC2 1/2} {XOTAP/XMC1 1/2} {dummy XOTAP/XMC1 1/2} {tap}
        {dummy XOTAN/XMNC1 1/2} {XOTAN/XMNC1 1/2} {XOTAN/XMNC2 1/2} {XOTAN/XMNC2 1/2} {XOTAN/XMNC1 1/2} {dummy XOTAN/XMNC1 1/2} {tap}
        {dummy XOTAP/XM5 1/2} {XOTAP/XM5 1/2} {XOTAP/XM6 1/2} {XOTAP/XM6 1/2} {XOTAP/XM5 1/2} {dummy XOTAP/XM5 1/2} {tap}
        {XST/XDP 1} {XST/XDPC 1} {dummy XST/XDP 1} {tap}
    }
    sources pmos up VDD left {
        {tap} {dummy XOTAN/XMT1 1/2} {XOTAN/XMT1 1/2} {XOTAN/XMT2 1/2} {XOTAN/XMPD 1} {XOTAN/XMT2 1/2} {XOTAN/XMT1 1/2}
        {XOTAN/XMT3 1} {dummy XOTAN/XMT3 1} {tap}
        {dummy XOTAN/XMC1 1/2} {XOTAN/XMC1 1/2} {XOTAN/XMC2 1/2} {XOTAN/XMC2 1/2} {XOTAN/XMC1 1/2} {dummy XOTAN/XMC1 1/2} {tap}
        {dummy XOTAP/XMPC1 1/2} {XOTAP/XMPC1 1/2} {XOTAP/XMPC2 1/2} {XOTAP/XMPC2 1/2} {XOTAP/XMPC1 1/2} {dummy XOTAP/XMPC1 1/2} {tap}
        {dummy XOTAP/XMP1 1/2} {XOTAP/XMP1 1/2} {XOTAP/XMP2 1/2} {XOTAP/XMP2 1/2} {XOTAP/XMP1 1/2} {dummy XOTAP/XMP1 1/2} {tap}
    }
    switches_n nmos down VSS centre {
        {tap} {XSW/XKNN 1} {XSW/XPNN 1} {XSW/XDNN 1} {XSW/XONZN 1 flip} {XSW/XDXNN 1} {XSW/XONSN 1}
        {XSW/XSZN 1} {XSW/XDMN 1} {XSW/XIMN 1} {XSW/XSSN 1 flip}
        {XSW/XOPSN 1 flip} {XSW/XDXPN 1} {XSW/XOPZN 1} {XSW/XDPN 1 flip} {XSW/XPPN 1 flip} {XSW/XKPN 1 flip} {tap}
    }
    switches_p pmos up VDD switches_n {
        {tap} {XSW/XKNP 1} {XSW/XPNP 1} {XSW/XDNP 1} {XSW/XONZP 1 flip} {XSW/XDXNP 1} {XSW/XONSP 1}
        {XSW/XSZP 1} {XSW/XDMP 1} {XSW/XIMP 1} {XSW/XSSP 1 flip}
        {XSW/XOPSP 1 flip} {XSW/XDXPP 1} {XSW/XOPZP 1} {XSW/XDPP 1 flip} {XSW/XPPP 1 flip} {XSW/XKPP 1 flip} {tap}
    }
}

# geometry helpers

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

# a via centred at x y; the wires that meet there give the metal ends
proc via {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# from metal3 up to TopMetal1 at x y
proc stack_to_top {x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.4}] [expr {$x + 0.15}] [expr {$y + 0.4}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.4}] [expr {$x + 0.15}] [expr {$y + 0.4}]
    rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect via4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# from metal3 up to Metal5 at x y
proc stack_to_m5 {x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.4}] [expr {$x + 0.15}] [expr {$y + 0.4}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.4}] [expr {$x + 0.15}] [expr {$y + 0.4}]
    rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# device table lookups

foreach {name type w l ng drain gate source bulk} $devices {
    set device($name) [list $type $w $l $ng $drain $gate $source $bulk]
    set placed($name) 0.0
}

proc field {name index} {
    global device
    if {![info exists device($name)]} {
        error "no device $name in the table"
    }
    return [lindex $device($name) $index]
}

# A unit takes a fraction of a device. Its fingers are the device's share of ng,
# folded further while a finger would be wider than widest_finger or off the grid.
proc unit_shape {name fraction} {
    global widest_finger
    set width [expr {[field $name 1] * double($fraction)}]
    set fingers [expr {max(1, int(round([field $name 3] * double($fraction))))}]
    set fingers [expr {max($fingers, int(ceil($width / $widest_finger - 1e-9)))}]
    while {abs(round($width / $fingers * 100.0) - $width / $fingers * 100.0) > 1e-6} {
        incr fingers
    }
    return [list $fingers [expr {$width / $fingers}] [field $name 2]]
}

# Each row has a channel of metal2 tracks on either side, one for the sources and
# drains and one for the gates. A net that leaves its channel climbs a metal3 spine.
# terminals: channel -> list of {x net}; channel_nets: channel -> its tracks in order
set terminals [dict create]
set channel_nets [dict create]

proc use_track {channel net} {
    global channel_nets
    if {![dict exists $channel_nets $channel] || [lsearch -exact [dict get $channel_nets $channel] $net] < 0} {
        dict lappend channel_nets $channel $net
    }
}

proc terminal {channel x net} {
    global terminals
    dict lappend terminals $channel [list $x $net]
    use_track $channel $net
}

set instance_count 0

# One row of units. The row is laid out in x first, so that both channels know
# their nets before the row's height is fixed.
proc row {name type orient well align units y_floor} {
    global unit_gap tap_gap tap_width tap_height placed instance_count
    global first_track track_pitch row_gap well_margin channel_edge channel_dir
    global terminals channel_nets row_extent row_layout shared_channels
    set sd_channel "$name/sd"
    set gate_channel "$name/gate"
    if {[dict exists $shared_channels $sd_channel]} {
        set sd_channel [dict get $shared_channels $sd_channel]
    }

    # Offsets of the generator's hv MOS, drawn with no vias: a finger pitch of l + 0.38,
    # source and drain metal1 0.26 wide centred 0.15 in from each diffusion edge, the
    # diffusion 0.62 inside a pMOS cell (its well) and 0.18 (gate contacts up) or 0.37
    # (down) above the bottom of an nMOS cell.
    set pitch_extra 0.38
    set x 0.0
    set layout {}
    set previous ""
    set segments {}
    set segment_start 0.0
    foreach item $units {
        set kind [lindex $item 0]
        if {$kind eq "well"} {
            # a separate well further along the row
            lappend segments [list $segment_start $x]
            set well [lindex $item 1]
            set x [expr {$x + $::well_gap}]
            set segment_start $x
            set previous ""
            continue
        }
        if {$kind eq "tap"} {
            set gap $tap_gap
        } else {
            set gap [expr {$previous eq "tap" ? $tap_gap : $unit_gap}]
        }
        if {$previous ne ""} {
            set x [expr {$x + $gap}]
        }
        if {$kind eq "tap"} {
            lappend layout [list tap $x $tap_width $well]
            set x [expr {$x + $tap_width}]
            set previous tap
            continue
        }
        if {$kind eq "dummy"} {
            set like [lindex $item 1]
            if {[field $like 0] ne $type} {
                error "dummy like $like is not $type"
            }
            set shape [unit_shape $like [expr "1.0 * [lindex $item 2]"]]
            set shape [list 1 [lindex $shape 1] [lindex $shape 2]]
            set nets [list $well $well $well]
            set flip 0
        } else {
            set fraction [expr "1.0 * [lindex $item 1]"]
            set flip [expr {[lindex $item 2] eq "flip"}]
            if {[field $kind 0] ne $type} {
                error "$kind is not $type"
            }
            if {[field $kind 7] ne $well} {
                error "$kind has its bulk on [field $kind 7], not $well"
            }
            set shape [unit_shape $kind $fraction]
            set placed($kind) [expr {$placed($kind) + $fraction}]
            set nets [list [field $kind 4] [field $kind 5] [field $kind 6]]
        }
        lassign $shape fingers finger_w l
        set width [expr {$fingers * ($l + $pitch_extra) + 0.30}]
        lappend layout [list unit $x $width $kind $fingers $finger_w $l $nets $flip]
        set x [expr {$x + $width}]
        set previous unit
    }
    set row_width $x
    lappend segments [list $segment_start $x]

    # A row aligned to an earlier one takes its positions item by item, so that the
    # stubs of both rows into a shared channel fall on the same columns.
    if {$align ni {left centre}} {
        set reference [dict get $row_layout $align]
        if {[llength $reference] != [llength $layout] || [llength $segments] != 1} {
            error "row $name does not follow row $align"
        }
        set aligned {}
        foreach entry $layout other $reference {
            if {[lindex $entry 0] ne [lindex $other 0] || [lindex $entry 2] > [lindex $other 2] + 1e-9} {
                error "row $name does not follow row $align at [lindex $entry 3]"
            }
            lappend aligned [lreplace $entry 1 1 [lindex $other 1]]
        }
        set layout $aligned
        lassign [dict get $row_extent $align] x0 x1
        set row_width [expr {$x1 - $x0}]
        set segments [list [list 0.0 $row_width]]
    }
    dict set row_layout $name $layout

    # channels: sources and drains on one side, gates on the other
    if {$orient eq "up"} {
        set low $sd_channel
        set high $gate_channel
    } else {
        set low $gate_channel
        set high $sd_channel
    }
    foreach entry $layout {
        if {[lindex $entry 0] eq "tap"} {
            use_track $sd_channel [lindex $entry 3]
            continue
        }
        lassign $entry - - - kind fingers finger_w l nets flip
        lassign $nets drain gate source
        use_track $sd_channel $source
        use_track $sd_channel $drain
        if {$kind ne "dummy"} {
            use_track $gate_channel $gate
        }
    }
    foreach channel [list $low $high] {
        if {![dict exists $channel_nets $channel]} {
            dict set channel_nets $channel {}
        }
    }
    set low_tracks [llength [dict get $channel_nets $low]]
    set high_tracks [llength [dict get $channel_nets $high]]

    set tallest 0.0
    foreach entry $layout {
        if {[lindex $entry 0] eq "unit"} {
            set tallest [expr {max($tallest, [lindex $entry 5])}]
        }
    }
    # the low edge is the diffusion edge (up) or the gate contacts (down)
    set low_room [expr {$low_tracks ? $first_track + ($low_tracks - 1) * $track_pitch + 0.15 : 0.5}]
    set high_room [expr {$high_tracks ? $first_track + ($high_tracks - 1) * $track_pitch + 0.15 : 0.5}]
    set gap $row_gap
    if {[dict exists $::extra_gap $name]} {
        set gap [expr {$gap + [dict get $::extra_gap $name]}]
    }
    set low_edge [expr {$y_floor + $gap + $low_room}]
    set shared [dict exists $channel_edge $low]
    if {$shared} {
        # stand clear of the last track of the channel an earlier row opened
        set low_edge [expr {[dict get $channel_edge $low] + [dict get $channel_dir $low] * (2 * $first_track + ($low_tracks - 1) * $track_pitch)}]
    }
    if {$orient eq "up"} {
        set bottom $low_edge
        set high_edge [expr {$bottom + $tallest + 0.30}]
    } else {
        set bottom [expr {$low_edge + 0.30}]
        set high_edge [expr {$bottom + $tallest}]
    }
    if {!$shared} {
        dict set channel_edge $low $low_edge
        dict set channel_dir $low -1
    }
    dict set channel_edge $high $high_edge
    dict set channel_dir $high 1

    if {$align eq "centre"} {
        set x0 [expr {-$row_width / 2.0}]
    } elseif {$align eq "left"} {
        set x0 $::left_edge
    }

    set index -1
    foreach entry $layout {
        incr index
        if {[lindex $entry 0] eq "tap"} {
            set tx [expr {$x0 + [lindex $entry 1]}]
            if {$orient eq "up"} {
                set ty0 $bottom
            } else {
                set ty0 [expr {$bottom + $tallest - $tap_height}]
            }
            set tie [lindex $entry 3]
            tap $type $tx $ty0
            terminal $sd_channel [expr {$tx + $tap_width / 2.0}] $tie
            set sd_end [expr {$orient eq "up" ? $ty0 + 0.1 : $ty0 + $tap_height - 0.1}]
            lappend ::stubs [list $sd_channel [expr {$tx + $tap_width / 2.0}] $sd_end $tie]
            continue
        }
        lassign $entry - ux width kind fingers finger_w l nets flip
        lassign $nets drain gate source
        set core_x [expr {$x0 + $ux}]
        if {$orient eq "up"} {
            set core_y $bottom
        } else {
            set core_y [expr {$bottom + $tallest - $finger_w}]
        }
        set pitch [expr {$l + $pitch_extra}]
        set ox [expr {$type eq "pmos" ? 0.62 : 0.0}]
        if {$type eq "pmos"} {
            set oy 0.62
        } else {
            set oy [expr {$orient eq "up" ? 0.18 : 0.37}]
        }
        box values [snap [expr {$core_x - $ox}]] [snap [expr {$core_y - $oy}]] [snap [expr {$core_x - $ox}]] [snap [expr {$core_y - $oy}]]
        set top_contact [expr {$orient eq "up"}]
        magic::gencell sg13g2::sg13_hv_$type u[incr instance_count] \
            w [snap $finger_w] l $l nf $fingers m 1 guard 0 \
            topc $top_contact botc [expr {!$top_contact}] doports 0 \
            viasrc 0 viadrn 0 viagate 0
        select clear

        # columns alternate source and drain, sources outermost unless flipped
        for {set column 0} {$column <= $fingers} {incr column} {
            set cx [expr {$core_x + 0.15 + $column * $pitch}]
            set is_source [expr {($column % 2 == 0) != $flip}]
            set net [expr {$is_source ? $source : $drain}]
            if {$orient eq "up"} {
                set end [expr {$core_y + 0.17}]
            } else {
                set end [expr {$core_y + $finger_w - 0.17}]
            }
            terminal $sd_channel $cx $net
            lappend ::stubs [list $sd_channel $cx $end $net]
        }
        if {$kind eq "dummy"} {
            # gate shorted to the first column
            set cx [expr {$core_x + 0.02}]
            if {$orient eq "up"} {
                rect m1 $cx [expr {$core_y + $finger_w - 0.17}] [expr {$core_x + 0.46}] [expr {$core_y + $finger_w + 0.30}]
            } else {
                rect m1 $cx [expr {$core_y - 0.30}] [expr {$core_x + 0.46}] [expr {$core_y + 0.17}]
            }
            continue
        }
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set gx [expr {$core_x + 0.34 + $l / 2.0 + $finger * $pitch}]
            if {$orient eq "up"} {
                set end [expr {$core_y + $finger_w + 0.20}]
            } else {
                set end [expr {$core_y - 0.20}]
            }
            terminal $gate_channel $gx $gate
            lappend ::stubs [list $gate_channel $gx $end $gate]
        }

        # A device longer than the latch-up distance (20 um to a tie: LU.a for a pMOS and
        # its well tie, LU.b for an nMOS and its substrate tie) has its middle out of reach
        # of the ties at its ends, so the next tie is bent back over it, clear of the gate stub.
        if {$width > 2 * (20.0 - $tap_gap) - 0.5} {
            set next [lindex $layout [expr {$index + 1}]]
            if {$orient ne "up" || $fingers != 1 || [lindex $next 0] ne "tap"} {
                error "$kind is too long for the ties at its ends"
            }
            set tx [expr {$x0 + [lindex $next 1]}]
            set sy [expr {$core_y + $finger_w + 1.0}]
            tie $type $tx $core_y [expr {$tx + $tap_width}] [expr {$sy + $tap_width}]
            tie $type [expr {$gx + 1.0}] $sy [expr {$tx + $tap_width}] [expr {$sy + $tap_width}]
        }
    }

    # one well under each run of pMOS units and ties
    if {$type eq "pmos"} {
        set wy0 [expr {$orient eq "up" ? $bottom : $bottom - 0.3}]
        set wy1 [expr {$bottom + $tallest + ($orient eq "up" ? 0.3 : 0.0)}]
        # a row of short devices still encloses its full-height ties
        if {$orient eq "up"} {
            set wy1 [expr {max($wy1, $bottom + $tap_height)}]
        }
        foreach segment $segments {
            lassign $segment sx0 sx1
            rect nwell [expr {$x0 + $sx0 - $well_margin}] [expr {$wy0 - $well_margin}] \
                [expr {$x0 + $sx1 + $well_margin}] [expr {$wy1 + $well_margin}]
        }
    }
    dict set row_extent $name [list $x0 [expr {$x0 + $row_width}]]
    return [expr {$high_edge + $high_room}]
}

# a substrate or well tie, contacted along its height
proc tap {type x y} {
    global tap_width tap_height
    tie $type $x $y [expr {$x + $tap_width}] [expr {$y + $tap_height}]
}

proc tie {type x0 y0 x1 y1} {
    if {$type eq "pmos"} {
        set diffusion hvnsd
        set contact hvnsc
    } else {
        set diffusion hvpsd
        set contact hvpsc
    }
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect m1 [expr {$x0 + 0.07}] [expr {$y0 + 0.02}] [expr {$x1 - 0.07}] [expr {$y1 - 0.02}]
}

# build

set out build/layout
file mkdir $out
file delete -force $out/danpong_half.gds
load danpong_half
box values 0 0 0 0
set channel_edge [dict create]
set channel_dir [dict create]
set row_extent [dict create]
set row_layout [dict create]

# the capacitors fix the width: two side by side, mirrored about x = 0
set cap_gap 3.0
set cap_size 0.0
foreach {name top bottom w l} $capacitors {
    set cap_size [expr {max($cap_size, $w + 1.2, $l + 1.2)}]
}
set cap_x(XSW/XCN) [expr {-$cap_gap / 2.0 - $cap_size}]
set cap_x(XSW/XCP) [expr {$cap_gap / 2.0}]
set left_edge $cap_x(XSW/XCN)

set stubs {}
set y 0.0
foreach {name type orient well align units} $rows {
    set y [row $name $type $orient $well $align $units $y]
}

foreach name [array names placed] {
    if {abs($placed($name) - 1.0) > 1e-9} {
        error "$name is placed [format %.3f $placed($name)] times"
    }
}

# offset capacitors above the switches, which are mirrored under them
# The generator stops at 30 um a side, well inside the deck's 5625 um2 a MIM (MIM.g).
set cap_y [expr {$y + 3.0}]
foreach {name top bottom w l} $capacitors {
    box values [snap $cap_x($name)] [snap $cap_y] [snap $cap_x($name)] [snap $cap_y]
    magic::gencell sg13g2::cap_cmim c[incr instance_count] w $w l $l wmax 75 lmax 75 doports 0
    select clear
}

# tracks and spines

# track y for every channel and net
dict for {channel nets} $channel_nets {
    set index 0
    foreach net $nets {
        set track_y($channel,$net) [expr {[dict get $channel_edge $channel] + [dict get $channel_dir $channel] * ($first_track + $index * $track_pitch)}]
        incr index
    }
}
dict for {channel points} $terminals {
    foreach point $points {
        lassign $point x net
        lappend xs($channel,$net) $x
        lappend net_xs($net) $x
    }
}

# which nets need a spine: ports, nets in more than one channel, capacitor plates
set spine_nets $ports
set seen [dict create]
dict for {channel nets} $channel_nets {
    foreach net $nets {
        dict incr seen $net
    }
}
dict for {net count} $seen {
    if {$count > 1 && [lsearch -exact $spine_nets $net] < 0} {
        lappend spine_nets $net
    }
}
foreach {name top bottom w l} $capacitors {
    foreach net [list $top $bottom] {
        if {[lsearch -exact $spine_nets $net] < 0} {
            lappend spine_nets $net
        }
    }
}
foreach key [array names xs] {
    lassign [split $key ,] channel net
    if {[lsearch -exact $spine_nets $net] >= 0} {
        dict lappend spine_span $net $track_y($key)
    }
}

# capacitor plates reach the spines on the left of XCN: top plates on TopMetal1 above
# the capacitors, bottom plates on Metal5, XCN's straight out and XCP's under XCN
set top_y [expr {$cap_y + $cap_size + 3.0}]
set strip_y(XSW/XCN) $top_y
set strip_y(XSW/XCP) [expr {$top_y + 4.0}]
set plate_y(XSW/XCN) [expr {$cap_y + $cap_size / 2.0}]
set plate_y(XSW/XCP) [expr {$cap_y - 2.0}]
foreach {name top bottom w l} $capacitors {
    dict lappend spine_span $top $strip_y($name)
    dict lappend spine_span $bottom $plate_y($name)
}

# Spines go in lanes 0.7 um apart, each as near the middle of its net's terminals as
# a free lane allows. No quiet net may cross the switch rows' gate channels. The spaced
# nets choose first and keep the lanes beside them empty, which takes most of the
# coupling off the transconductor outputs and INM.
set switch_left 1e9
set switch_right -1e9
foreach name {switches_n switches_p} {
    set switch_left [expr {min($switch_left, [lindex [dict get $row_extent $name] 0])}]
    set switch_right [expr {max($switch_right, [lindex [dict get $row_extent $name] 1])}]
}
# The bus spines sit on the lane grid. Off it, lane_free misjudged their neighbours and a
# spine landed under the metal3 spacing.
set index 0
foreach net $right_bus {
    set spine_x($net) [expr {(round(($switch_right + 2.0) / 0.7) + $index) * 0.7}]
    incr index
}
set noisy_x0 [expr {$switch_left - 1.5}]
set noisy_x1 [expr {$switch_right + 3.0 + $index * $track_pitch}]
set noisy_y {}
foreach name {switches_n switches_p} {
    set ys {}
    foreach net [dict get $channel_nets "$name/gate"] {
        lappend ys $track_y($name/gate,$net)
    }
    lappend noisy_y [list [expr {[tcl::mathfunc::min {*}$ys] - 1.0}] [expr {[tcl::mathfunc::max {*}$ys] + 1.0}]]
}

proc lane_free {x y0 y1 net} {
    global lanes noisy_x0 noisy_x1 noisy_y right_bus switch_right spaced_nets
    if {[lsearch -exact $right_bus $net] < 0} {
        if {$x > $noisy_x0 && $x < $noisy_x1} {
            foreach span $noisy_y {
                if {$y0 < [lindex $span 1] && $y1 > [lindex $span 0]} {
                    return 0
                }
            }
        }
        # right of the switches, a track to this lane would cross the drive spines
        set block_y0 [lindex $noisy_y 0 0]
        set block_y1 [lindex $noisy_y end 1]
        if {$x > $switch_right - 0.5 && $y0 < $block_y1 && $y1 > $block_y0} {
            return 0
        }
    }
    set lane [expr {round($x / 0.7)}]
    foreach near [list [expr {$lane - 1}] $lane [expr {$lane + 1}]] {
        if {![info exists lanes($near)]} {
            continue
        }
        foreach span $lanes($near) {
            lassign $span low high other
            if {$near != $lane && [lsearch -exact $spaced_nets $net] < 0 && [lsearch -exact $spaced_nets $other] < 0} {
                continue
            }
            if {$y0 < $high + 1.0 && $y1 > $low - 1.0} {
                return 0
            }
        }
    }
    return 1
}

set plate_nets {}
foreach {name top bottom w l} $capacitors {
    lappend plate_nets $top $bottom
}
set order {}
dict for {net span} $spine_span {
    lappend order [list $net [expr {[tcl::mathfunc::max {*}$span] - [tcl::mathfunc::min {*}$span]}]]
}
set spaced {}
set others {}
foreach entry [lsort -real -decreasing -index 1 $order] {
    if {[lindex $entry 0] in $spaced_nets} {
        lappend spaced $entry
    } else {
        lappend others $entry
    }
}
set order [concat $spaced $others]
foreach net $right_bus {
    set span [dict get $spine_span $net]
    lappend lanes([expr {round($spine_x($net) / 0.7)}]) [list [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span] $net]
}
foreach entry $order {
    set net [lindex $entry 0]
    if {[info exists spine_x($net)]} {
        continue
    }
    set span [dict get $spine_span $net]
    set y0 [expr {[tcl::mathfunc::min {*}$span] - 0.4}]
    set y1 [expr {[tcl::mathfunc::max {*}$span] + 0.4}]
    if {[lsearch -exact $plate_nets $net] >= 0} {
        set wanted [expr {$cap_x(XSW/XCN) - 2.0}]
    } else {
        set sorted [lsort -real $net_xs($net)]
        set wanted [lindex $sorted [expr {[llength $sorted] / 2}]]
    }
    set home [expr {round($wanted / 0.7)}]
    for {set step 0} {$step < 1000} {incr step} {
        set lane [expr {$home + ($step % 2 ? -($step + 1) / 2 : $step / 2)}]
        if {[lane_free [expr {$lane * 0.7}] $y0 $y1 $net]} {
            break
        }
    }
    set spine_x($net) [expr {$lane * 0.7}]
    lappend lanes($lane) [list $y0 $y1 $net]
}

# metal1 from every column, tie and gate to its track
foreach stub $stubs {
    lassign $stub channel x end net
    set ty $track_y($channel,$net)
    if {$ty < $end} {
        rect m1 [expr {$x - 0.13}] [expr {$ty - 0.25}] [expr {$x + 0.13}] $end
    } else {
        rect m1 [expr {$x - 0.13}] $end [expr {$x + 0.13}] [expr {$ty + 0.25}]
    }
    via via1 $x $ty
}

# metal2 tracks, reaching to their spines; inner nets labelled once
foreach key [lsort [array names xs]] {
    lassign [split $key ,] channel net
    set ty $track_y($key)
    set x0 [tcl::mathfunc::min {*}$xs($key)]
    set x1 [tcl::mathfunc::max {*}$xs($key)]
    if {[info exists spine_x($net)]} {
        set x0 [expr {min($x0, $spine_x($net))}]
        set x1 [expr {max($x1, $spine_x($net))}]
        via via2 $spine_x($net) $ty
    }
    rect m2 [expr {$x0 - 0.25}] [expr {$ty - 0.15}] [expr {$x1 + 0.25}] [expr {$ty + 0.15}]
    if {[lsearch -exact $ports $net] < 0 && ![info exists labelled($net)]} {
        set labelled($net) 1
        box values [snap [expr {$x0 - 0.1}]] [snap [expr {$ty - 0.1}]] [snap [expr {$x0 + 0.1}]] [snap [expr {$ty + 0.1}]]
        label [string map {/ _} $net] c m2
    }
}

# capacitor plates
foreach {name top bottom w l} $capacitors {
    set sy $strip_y($name)
    set tx [expr {$cap_x($name) + 6.0}]
    rect m6 [expr {$tx - 0.82}] [expr {$cap_y + $cap_size - 5.0}] [expr {$tx + 0.82}] [expr {$sy + 0.82}]
    rect m6 [expr {$spine_x($top) - 0.82}] [expr {$sy - 0.82}] [expr {$tx + 0.82}] [expr {$sy + 0.82}]
    stack_to_top $spine_x($top) $sy
    set py $plate_y($name)
    if {$py < $cap_y} {
        set px [expr {$cap_x($name) + 1.0}]
        rect m5 [expr {$px - 0.5}] [expr {$py - 0.5}] [expr {$px + 0.5}] [expr {$cap_y + 1.0}]
    } else {
        set px [expr {$cap_x($name) + 1.0}]
    }
    rect m5 [expr {$spine_x($bottom) - 0.5}] [expr {$py - 0.5}] [expr {$px + 0.5}] [expr {$py + 0.5}]
    stack_to_m5 $spine_x($bottom) $py
}

# metal3 spines, with the port labels at their tops
dict for {net span} $spine_span {
    set y0 [tcl::mathfunc::min {*}$span]
    set y1 [tcl::mathfunc::max {*}$span]
    set x $spine_x($net)
    rect m3 [expr {$x - 0.15}] [expr {$y0 - 0.4}] [expr {$x + 0.15}] [expr {$y1 + 0.4}]
    set spine_top($net) [expr {$y1 + 0.4}]
}
set index 0
foreach net $ports {
    if {![info exists spine_top($net)]} {
        error "port $net reaches no spine"
    }
    set x $spine_x($net)
    box values [snap [expr {$x - 0.15}]] [snap [expr {$spine_top($net) - 0.3}]] [snap [expr {$x + 0.15}]] [snap $spine_top($net)]
    label $net c m3
    port make [incr index]
}

# write out

select top cell
gds write $out/danpong_half.gds
puts "danpong_half: [box values]"
quit -noprompt
