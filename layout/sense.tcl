# Sense leaf layout

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build
foreach stale [glob -nocomplain -directory $build *.mag *.gds] {file delete $stale}
cd $build

# Devices: name, type (n, p, rhigh, rppd or c for MIM), total w, l, fingers,
# group, row, then the drain, gate and source nets. A capacitor gives its top
# plate as drain and its bottom plate as source, and a resistor its two ends.
# A grouped device is split into single fingers of its group's unit width,
# which are placed in common centroid with a dummy at each end of the row.
set devices {
    {Xml_precharge        p     2    0.13 2 -              logic_p      ML              ml_release   VPWR}
    {Xml_delay1_p         p     0.3  0.13 1 -              floors       ml_delay_b      CLK          VPWR}
    {Xml_delay1_n         n     0.15 0.7  1 -              sinks        ml_delay_b      CLK          VSS}
    {Xml_delay2_p         p     0.3  0.13 1 -              floors       ml_release      ml_delay_b   VPWR}
    {Xml_delay2_n         n     0.15 0.13 1 -              sinks        ml_release      ml_delay_b   VSS}
    {Xpreset_p            p     1    0.13 1 -              logic_p      PRESET          CLK          VPWR}
    {Xpreset_n            n     2    0.13 2 -              logic_n      PRESET          CLK          VSS}
    {Xbias_head           p     1    0.13 1 -              logic_p      bias_source     BIAS_OFF     VPWR}
    {Xbias_diode          p     1    0.5  1 -              logic_p      VBP             VBP          bias_source}
    {Xbias_link_p         p     1    0.13 1 -              floors       bias_top        BIAS_OFF     VBP}
    {Xbias_link_n         n     1    0.13 1 -              sinks        bias_top        BIAS_ON      VBP}
    {Xbias_resistor       rhigh 0.5  16   1 -              bias         bias_top        -            VTH}
    {Xbias_threshold      rppd  0.5  18.4 1 -              loads        VTH             -            bias_bottom}
    {Xbias_foot           n     2    0.13 2 -              sinks        bias_bottom     BIAS_ON      VSS}
    {Xbias_on_p           p     0.3  0.13 1 -              logic_p      BIAS_ON         BIAS_OFF     VPWR}
    {Xbias_on_n           n     0.15 0.13 1 -              logic_n      BIAS_ON         BIAS_OFF     VSS}
    {Xstop_charge         p     0.15 3.5  1 -              logic_p      stop_ramp       CLK          VPWR}
    {Xstop_clear          n     0.3  0.13 1 -              logic_n      stop_ramp       CLK          VSS}
    {Xstop_inv1_p         p     0.15 0.5  1 -              logic_p      running         stop_ramp    VPWR}
    {Xstop_inv1_n         n     0.15 0.5  1 -              logic_n      running         stop_ramp    VSS}
    {Xstop_inv2_p         p     0.3  0.13 1 -              logic_p      STOP            running      VPWR}
    {Xstop_inv2_n         n     0.15 0.13 1 -              logic_n      STOP            running      VSS}
    {Xgen_out0            p     2    1    1 -              generator    gen_feed        return_gate  VPWR}
    {Xgen_out1            p     2    1    1 -              generator    gen_feed        return_gate  VPWR}
    {Xgen_out2            p     2    1    1 -              generator    gen_feed        return_gate  VPWR}
    {Xgen_out3            p     2    1    1 -              generator    gen_feed        return_gate  VPWR}
    {Xgen_out4            p     2    1    1 -              generator    gen_feed        return_gate  VPWR}
    {Xgen_floor0          p     0.8  2    1 -              generator    gen_feed        VHOLD        VPWR}
    {Xgen_floor1          p     0.8  2    1 -              generator    gen_feed        VHOLD        VPWR}
    {Xgen_floor2          p     0.8  2    1 -              generator    gen_feed        VHOLD        VPWR}
    {Xgen_floor3          p     0.8  2    1 -              generator    gen_feed        VHOLD        VPWR}
    {Xgen_floor4          p     0.8  2    1 -              floors       gen_feed        VHOLD        VPWR}
    {Xgen_floor5          p     0.8  2    1 -              floors       gen_feed        VHOLD        VPWR}
    {Xgen_floor6          p     0.8  2    1 -              generator    gen_feed        VHOLD        VPWR}
    {Xgen_floor7          p     0.8  2    1 -              generator    gen_feed        VHOLD        VPWR}
    {Xgen_switch          p     1    0.13 1 -              generator    VPRE            STOP         gen_feed}
    {Xgen_diode           n     18   0.26 12 -              main_mirror  VPRE            VPRE         VSS}
    {Xbias_off_clock_p    p     0.3  0.13 1 -              logic_p      bias_off_stack  CLK          VPWR}
    {Xbias_off_sample_p   p     0.3  0.13 1 -              logic_p      BIAS_OFF        SAMPLE       bias_off_stack}
    {Xbias_off_clock_n    n     0.15 0.13 1 -              logic_n      BIAS_OFF        CLK          VSS}
    {Xbias_off_sample_n   n     0.15 0.13 1 -              logic_n      BIAS_OFF        SAMPLE       VSS}
    {Xsample_delay1_p     p     1    0.13 1 -              logic_p      sample_delay_b  CLK          VPWR}
    {Xsample_delay1_n     n     0.15 1.8  1 -              logic_n      sample_delay_b  CLK          VSS}
    {Xsample_delay2_p     p     0.3  0.13 1 -              logic_p      SAMPLE          sample_delay_b VPWR}
    {Xsample_delay2_n     n     0.5  0.13 1 -              logic_n      SAMPLE          sample_delay_b VSS}
    {Xreference_bias_head p     0.5  0.13 1 -              reference    reference_bias_source CLKB         VPWR}
    {Xfloor_diode         p     0.15 0.6  1 -              reference    floor_bias      floor_bias   reference_bias_source}
    {Xfloor_sink_switch   n     0.15 0.13 1 -              sinks        floor_bias      CLK          floor_sink}
    {Xfloor_sink          n     0.15 8    1 -              sinks        floor_sink      VPWR         VSS}
    {Xcascode_diode       p     0.3  1    1 -              reference    VCAS            VCAS         reference_bias_source}
    {Xcascode_sink_switch n     0.15 0.13 1 -              sinks        VCAS            CLK          cascode_sink}
    {Xcascode_sink        n     0.15 8    1 -              sinks        cascode_sink    VPWR         VSS}
    {Xbias_sample         n     0.3  0.13 1 -              sinks        floor_bias      SAMPLE       VHOLD}
    {Xbias_hold           c     4    4    1 -              caps         VPWR            -            VHOLD}
    {Xthreshold_hold      c     8    8    1 -              caps         VTH             -            VSS}
    {Xfoot_preset         n     2    0.13 2 -              main         FOOT            PRESET       VSS}
    {Xclocked_foot        n     4    0.13 4 -              main         FOOT            CLK          MI}
    {Xfoot_dummy          n     2    0.13 2 -              main         MI              CLKB         MI}
    {Xmi_preset           n     0.5  0.13 1 -              main         MI              PRESET       VSS}
    {Xtail_main_switch    p     8    0.13 4 -              pair_main    tail_main_source CLKB         VPWR}
    {Xtail_main_degenerate rppd 2    3.4  1 -              sinks        tail_main_source -           tail_main_degenerated}
    {Xtail_main_source    p     40   0.5  10 -             pair_main    tail_main       VBP          tail_main_degenerated}
    {Xpair_main_mi        p     9.6  0.13 1 pair_main      pair_main    pair_main       MI           tail_main}
    {Xpair_main_ref       p     9.6  0.13 1 pair_main      pair_main    G               VTH          tail_main}
    {Xload_main_diode     n     4    0.26 2 -              loads        pair_main       pair_main    VSS}
    {Xload_main_out       n     4    0.26 2 -              loads        G               pair_main    VSS}
    {Xgate_diode          n     1.25 0.26 1 -              main         G               G            VSS}
    {Xgate_preset         n     1    0.13 1 -              main         G               PRESET       VPRE}
    {Xmirror_in           n     2    0.26 1 mirror_main    main         MI              G            VSS}
    {Xmirror_out0         n     2    0.26 1 mirror_main    main         mirror_drain    G            mirror_source}
    {Xmirror_out1         n     2    0.26 1 mirror_main    main         mirror_drain    G            mirror_source}
    {Xmirror_out2         n     2    0.26 1 mirror_main    main         mirror_drain    G            mirror_source}
    {Xmirror_out3         n     2    0.26 1 mirror_main    main         mirror_drain    G            mirror_source}
    {Xmirror_out4         n     2    0.26 1 mirror_main    main         mirror_drain    G            mirror_source}
    {Xmirror_out5         n     2    0.26 1 mirror_main    main         mirror_drain    G            mirror_source}
    {Xmirror_out6         n     2    0.26 1 mirror_main    main         mirror_drain    G            mirror_source}
    {Xmirror_out7         n     2    0.26 1 mirror_main    main         mirror_drain    G            mirror_source}
    {Xmirror_foot         n     8    0.13 4 -              main         mirror_source   running      VSS}
    {Xmirror_cascode      n     4    0.13 4 -              main         X               VPWR         mirror_drain}
    {Xreplica_foot        n     4    0.13 4 -              replica      RFOOT           VPWR         RMI}
    {Xtail_replica_source p     0.5  0.5  1 -              pair_replica tail_replica_source VHOLD        VPWR}
    {Xtail_replica_switch p     1    0.13 1 -              pair_replica tail_replica    BIAS_OFF     tail_replica_source}
    {Xpair_replica_mi     p     9.6  0.5  1 pair_replica   pair_replica pair_replica    RMI          tail_replica}
    {Xpair_replica_ref    p     9.6  0.5  1 pair_replica   pair_replica RGA             VTH          tail_replica}
    {Xload_replica_diode  n     8    0.5  4 -              loads        pair_replica    pair_replica VSS}
    {Xload_replica_out    n     8    0.5  4 -              loads        RGA             pair_replica VSS}
    {Xreplica_sample      n     0.3  0.13 1 -              replica      RGA             SAMPLE       RG}
    {Xreplica_hold        c     8    8    1 -              caps         RG              -            VSS}
    {Xreplica_gate_diode  n     1    0.26 1 -              replica      RGA             RG           VSS}
    {Xreplica_in          n     2    0.26 1 mirror_replica replica      RMI             RG           VSS}
    {Xreplica_out0        n     2    0.26 1 mirror_replica replica      replica_drain   RG           VSS}
    {Xreplica_out1        n     2    0.26 1 mirror_replica replica      replica_drain   RG           VSS}
    {Xreplica_out2        n     2    0.26 1 mirror_replica replica      replica_drain   RG           VSS}
    {Xreplica_out3        n     2    0.26 1 mirror_replica replica      replica_drain   RG           VSS}
    {Xreplica_out4        n     2    0.26 1 mirror_replica replica      replica_drain   RG           VSS}
    {Xreplica_out5        n     2    0.26 1 mirror_replica replica      replica_drain   RG           VSS}
    {Xreplica_out6        n     2    0.26 1 mirror_replica replica      replica_drain   RG           VSS}
    {Xreplica_out7        n     2    0.26 1 mirror_replica replica      replica_drain   RG           VSS}
    {Xreplica_cascode     n     2    0.13 2 -              replica      return_gate     running      replica_drain}
    {Xreturn_diode        p     1    1    1 mirror_return  return       return_gate     return_gate  VPWR}
    {Xreturn_hold         c     6.8  9.4    1 -              caps         VPWR            -            return_gate}
    {Xreturn_out0         p     2    1    1 mirror_return  return       reference_drain return_gate  VPWR}
    {Xreturn_out1         p     2    1    1 mirror_return  return       reference_drain return_gate  VPWR}
    {Xreturn_out2         p     2    1    1 mirror_return  return       reference_drain return_gate  VPWR}
    {Xreturn_out3         p     2    1    1 mirror_return  return       reference_drain return_gate  VPWR}
    {Xreturn_out4         p     2    1    1 mirror_return  return       reference_drain return_gate  VPWR}
    {Xfloor               p     6.4  2    8 -              floors       reference_drain VHOLD        VPWR}
    {Xreturn_cascode      p     2    0.13 2 -              logic_p      X               VCAS         reference_drain}
    {Xmargin_out0         p     2    1    1 mirror_return  return       margin_drain    return_gate  VPWR}
    {Xmargin_out1         p     2    1    1 mirror_return  return       margin_drain    return_gate  VPWR}
    {Xmargin_out2         p     2    1    1 mirror_return  return       margin_drain    return_gate  VPWR}
    {Xmargin_out3         p     2    1    1 mirror_return  return       margin_drain    return_gate  VPWR}
    {Xmargin_out4         p     2    1    1 mirror_return  return       margin_drain    return_gate  VPWR}
    {Xmargin_floor        p     6.4  2    8 -              reference    margin_drain    VHOLD        VPWR}
    {Xmargin_cascode      p     2    0.13 2 -              logic_p      X               margin_gate  margin_drain}
    {Xmargin_pass_n       n     0.15 0.13 1 -              logic_n      margin_gate     MARGIN       VCAS}
    {Xmargin_pass_p       p     0.3  0.13 1 -              logic_p      margin_gate     MARGIN_B     VCAS}
    {Xmargin_off          p     0.3  0.13 1 -              logic_p      margin_gate     MARGIN       VPWR}
    {Xmargin_inv_p        p     0.3  0.13 1 -              logic_p      MARGIN_B        MARGIN       VPWR}
    {Xmargin_inv_n        n     0.15 0.13 1 -              logic_n      MARGIN_B        MARGIN       VSS}
    {Xx_precharge         p     0.5  0.13 1 -              logic_p      X               CLK          VPWR}
    {Xx_hold              n     0.3  0.5  1 -              logic_n      X               MISS         VSS}
    {Xmiss_clock_p        p     4    0.13 2 -              logic_p      miss_stack      CLKB         VPWR}
    {Xmiss_x_p            p     4    0.13 2 -              logic_p      MISS            X            miss_stack}
    {Xmiss_x_n            n     0.3  0.13 1 -              logic_n      MISS            X            VSS}
    {Xmiss_clock_n        n     2    0.13 2 -              logic_n      MISS            CLKB         VSS}
}

# Common-centroid groups: unit width, and the row that takes the mirror half
# of a group folded over two rows
set groups {
    mirror_main    {1.0 main_mirror}
    mirror_replica {1.0}
    pair_main      {2.4}
    pair_replica   {2.4}
    mirror_return  {1.0 return_mirror}
}

# Replica bank: identical two-device stacks from VPWR to RFOOT, the search
# device gated by VSS and the storage device by VPWR. The middle node is left
# on its contact.
set bank {count 80 per_row 16 w 0.5 l 0.13 columns {VPWR . RFOOT} gates {VSS VPWR}}

# Rows from the bottom up, after the bank rows
set rows {replica n pair_replica p loads n pair_main p main n main_mirror n sinks n logic_n n logic_p p floors p generator p return p return_mirror p reference p bias n}

# Item order of rows that differs from the device table
set row_orders {
    pair_main {pair_main Xtail_main_switch Xtail_main_source}
    sinks {Xml_delay1_n Xml_delay2_n Xfloor_sink_switch Xfloor_sink Xcascode_sink_switch Xcascode_sink}
}

# Logic columns, each a list of PMOS over a list of NMOS, so that the two
# halves of every gate line up
set logic_rows {logic_p logic_n}
set logic_columns {
    {Xml_precharge}                               {}
    {Xpreset_p}                                   {Xpreset_n}
    {Xstop_charge}                                {Xstop_clear}
    {Xstop_inv1_p}                                {Xstop_inv1_n}
    {Xstop_inv2_p}                                {Xstop_inv2_n}
    {Xbias_diode Xbias_head Xsample_delay1_p}     {Xsample_delay1_n}
    {Xbias_on_p}                                  {Xbias_on_n}
    {Xsample_delay2_p}                            {Xsample_delay2_n}
    {Xbias_off_clock_p}                           {Xbias_off_clock_n}
    {Xbias_off_sample_p}                          {Xbias_off_sample_n}
    {Xmargin_inv_p}                               {Xmargin_inv_n}
    {Xx_precharge}                                {Xx_hold}
    {Xmiss_x_p}                                   {Xmiss_x_n}
    {Xmiss_clock_p}                               {Xmiss_clock_n}
    {Xmargin_off Xmargin_pass_p}                  {Xmargin_pass_n}
    {Xmargin_cascode Xreturn_cascode}             {}
}

# Devices drawn with drain and source exchanged, so that a drain sits next to
# the gate or stack it feeds, or takes the inner fingers of a folded device
set swapped {
    Xml_delay1_p Xml_delay1_n Xml_delay2_p Xml_delay2_n
    Xstop_charge Xstop_clear Xstop_inv1_p Xstop_inv1_n Xstop_inv2_p Xstop_inv2_n
    Xsample_delay1_p Xsample_delay1_n Xsample_delay2_p Xsample_delay2_n
    Xbias_off_clock_p Xbias_off_clock_n Xbias_off_sample_p Xmargin_inv_p Xmargin_inv_n
    Xmiss_x_p Xload_main_out
}

# Nets that get their trunks first and the tracks next to their rows, since
# every femtofarad on them slows the loop or the comparison. VCAS is among
# them so that no clock trunk runs beside it: with the CLKB trunk 6.3 fF from
# it, each edge kicked VCAS by 0.2 V, the reference outputs left saturation,
# and the clocked reference was 1.27 times the held one at ss_hot.
set tight_nets {
    sample_delay_b bias_off_stack miss_stack MARGIN_B
    G X MI PRESET MISS mirror_drain VCAS
}

set ports {ML FOOT CLK CLKB MARGIN MISS VPWR VSS}
set rails {n VSS p VPWR}

# Pitches and clearances in um
set left 1.5
set diffusion_gap 0.5
set track_pitch 0.5
set track_gap 0.6
set alongside_limit 1.0
set trunk_pitch 0.6

proc um {value} {format %.3fum [expr {round($value * 200.0) / 200.0}]}

proc paint_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc select_bbox {type} {
    box values -50um -50um 50um 50um
    select area $type
    set found [select bbox]
    select clear
    return $found
}

# Draw one transistor variant in its own cell and measure its contacts
proc device_cell {type w l fingers {join 1}} {
    global cells
    set join [expr {$join && $fingers > 1}]
    set name [string map {. p} [format "%smos_w%g_l%g_f%d_j%d" $type $w $l $fingers $join]]
    if {[info exists cells($name)]} {return $cells($name)}
    set kind [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    cellname create $name
    load $name
    set parameters [dict merge [sg13g2::${kind}_defaults] [list w $w l $l nf $fingers \
        topc 0 botc 1 viagate 0 conn_gates $join doports 0]]
    # Keep one via at the top of each wide contact, which shortens the stubs
    # and drops the Metal2 strip that couples drain to source
    if {$w >= 0.5} {set parameters [dict merge $parameters {viasrc -1 viadrn -1}]}
    # Narrow the gate contact of a narrow long device and move it out, since the
    # generator leaves its Metal1 too close to the dogbone drain contact
    if {$w < 0.3 && $l >= 0.3} {set parameters [dict merge $parameters {polycov 50 gate_to_polycont 0.3}]}
    sg13g2::${kind}_draw $parameters
    select top cell
    set bbox [box values]
    lassign [select_bbox [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]] cx1 cy1 cx2 cy2
    lassign [select_bbox polycont] gx1 gy1 gx2 gy2
    lassign [select_bbox via1] - vy1 - vy2
    save $name
    load sense
    set first [expr {$cx1 + 0.08}]
    set pitch [expr {($cx2 - 0.08 - $first) / $fingers}]
    set columns {}
    set gates {}
    for {set column 0} {$column <= $fingers} {incr column} {
        lappend columns [expr {$first + $column * $pitch}]
        if {$column < $fingers} {lappend gates [expr {$first + ($column + 0.5) * $pitch}]}
    }
    set cells($name) [dict create name $name orient 0 bbox $bbox columns $columns gates $gates \
        contact_y [expr {($cy1 + $cy2) / 2.0}] via_y [expr {($vy1 + $vy2) / 2.0}] gate_y [expr {($gy1 + $gy2) / 2.0}] \
        left [expr {$cx1 - 0.07}] right [expr {$cx2 + 0.07}]]
    return $cells($name)
}

# Draw a poly resistor, turned to lie along its row, with a contact at each end
proc resistor_cell {model w l} {
    global cells
    set name [string map {. p} [format "%s_w%g_l%g" $model $w $l]]
    if {[info exists cells($name)]} {return $cells($name)}
    cellname create $name
    load $name
    sg13g2::${model}_draw [dict merge [sg13g2::${model}_defaults] [list w $w l $l guard 0 bar 0 doports 0]]
    lassign [select_bbox poly] px1 py1 px2 py2
    lassign [select_bbox polycont] - - - cy2
    save $name
    load sense
    set head [expr {$cy2 - 0.08}]
    set cells($name) [dict create name $name orient 90 bbox [list $py1 $px1 $py2 $px2] \
        columns [list [expr {-$head}] $head] gates {} contact_y 0 via_y 0 gate_y -0.8 \
        left [expr {$py1 - 0.5}] right [expr {$py2 + 0.5}]]
    return $cells($name)
}

# Draw an N-well tie on VPWR with its left edge at x
proc well_tie {x gate_line} {
    upvar stubs stubs
    paint_box nsd $x [expr {$gate_line + 0.3}] [expr {$x + 1.0}] [expr {$gate_line + 1.3}]
    paint_box nsc [expr {$x + 0.2}] [expr {$gate_line + 0.5}] [expr {$x + 0.8}] [expr {$gate_line + 1.1}]
    set tie_x [expr {$x + 0.5}]
    paint_box via1 [expr {$tie_x - 0.1}] [expr {$gate_line + 0.7}] [expr {$tie_x + 0.1}] [expr {$gate_line + 0.9}]
    paint_box m2 [expr {$tie_x - 0.1}] [expr {$gate_line + 0.65}] [expr {$tie_x + 0.1}] [expr {$gate_line + 0.9}]
    lappend stubs [list sd VPWR $tie_x [expr {$gate_line + 0.8}]]
}

# Tell whether a trunk at x over the given levels would crowd one already placed
proc crowded {x low high} {
    foreach trunk $::trunks {
        lassign $::reach($trunk) other_low other_high
        if {abs([lindex $trunk 1] - $x) < $::trunk_pitch && $low <= $other_high && $other_low <= $high} {return 1}
    }
    return 0
}

# Estimate the wire load in fF of a trunk at x over the given levels: its
# tracks in the channels, and its side coupling to the trunks placed nearby.
# Another net's trunk is kept off the stubs and trunks of the tight nets, so
# their coupling is counted several times over.
proc trunk_load {net channels x low high} {
    set load 0.0
    foreach xs $channels {
        set load [expr {$load + 0.1 * (max([tcl::mathfunc::max {*}$xs], $x) - min([tcl::mathfunc::min {*}$xs], $x))}]
    }
    set tight [expr {$net in $::tight_nets}]
    foreach trunk $::trunks {
        lassign $::reach($trunk) other_low other_high
        set distance [expr {abs([lindex $trunk 1] - $x)}]
        set shared [expr {min($high, $other_high) - max($low, $other_low) + 1}]
        set weight [expr {!$tight && [lindex $trunk 0] in $::tight_nets ? 4.0 : 1.0}]
        if {$distance < 2.5 && $shared > 0} {
            set load [expr {$load + $weight * $shared * 2.5 * 0.05 / ($distance - 0.26)}]
        }
    }
    if {!$tight} {
        foreach stub $::tight_stubs {
            lassign $stub stub_level stub_x
            if {$stub_level >= $low && $stub_level <= $high && abs($stub_x - $x) < 0.6} {
                set load [expr {$load + 1.0}]
            }
        }
    }
    return $load
}

# Tell whether two tracks run a tight net alongside another net
proc alongside {first second} {
    foreach segment $first {
        lassign $segment net x1 x2
        foreach other $second {
            lassign $other other_net other_x1 other_x2
            if {$net ni $::tight_nets && $other_net ni $::tight_nets} continue
            if {min($x2, $other_x2) - max($x1, $other_x1) > $::alongside_limit} {return 1}
        }
    }
    return 0
}

# Tell whether a segment can go on a track, clear of the segments there and
# of any tight neighbour beside it
proc fits {segment tracks track} {
    lassign $segment net x1 x2
    foreach other [lindex $tracks $track] {
        lassign $other - other_x1 other_x2
        if {$x1 < $other_x2 + $::track_gap && $other_x1 < $x2 + $::track_gap} {return 0}
    }
    foreach side [list [expr {$track - 1}] [expr {$track + 1}]] {
        if {$side >= 0 && [alongside [list $segment] [lindex $tracks $side]]} {return 0}
    }
    return 1
}

# Expand units in mirror order so that every device shares one centroid
proc centroid {members} {
    set half {}
    set middle {}
    foreach {name count} $members {
        for {set unit 0} {$unit < $count / 2} {incr unit} {
            lappend half [list [expr {($unit + 0.5) / ($count / 2)}] [llength $half] $name]
        }
        if {$count % 2} {lappend middle $name}
    }
    set order {}
    foreach entry [lsort -real -index 0 [lsort -integer -index 1 $half]] {
        lappend order [lindex $entry 2]
    }
    return [concat $order $middle [lreverse $order]]
}

puts "sense: reading the device table"
cellname create sense
load sense

# Build each row's items: a cell with the nets of its columns and gates
foreach {row type} $rows {set items($row) {}}
foreach entry $devices {
    set terminals([lindex $entry 0]) [lrange $entry 7 9]
}
set done {}
set capacitors {}
foreach entry $devices {
    lassign $entry name type w l fingers group row drain gate source
    if {$type ne "c" && ![info exists items($row)]} {error "$name is in row $row, which is not in the row list"}
    if {$type eq "c"} {
        lappend capacitors [list $name $w $l $drain $source]
        continue
    }
    if {$type in {rhigh rppd}} {
        lappend items($row) [list [resistor_cell $type $w $l] [list $drain $source] {}]
        lappend owners($row) $name
        continue
    }
    if {$group eq "-"} {
        set cell [device_cell $type [expr {double($w) / $fingers}] $l $fingers]
        if {$name in $swapped} {lassign [list $source $drain] drain source}
        set columns {}
        for {set column 0} {$column <= $fingers} {incr column} {
            lappend columns [expr {$column % 2 ? $source : $drain}]
        }
        set gates [lrepeat $fingers .]
        lset gates [expr {$fingers / 2}] $gate
        set item_of($name) [list $cell $columns $gates]
        lappend items($row) $item_of($name)
        lappend owners($row) $name
        continue
    }
    if {$group in $done} continue
    lappend done $group
    lassign [dict get $groups $group] unit second_row

    # Pool the members that share all their nets, since they are one device to the circuit
    set members {}
    foreach other $devices {
        lassign $other member _ width _ _ member_group
        if {$member_group ne $group} continue
        set count [expr {round($width / $unit)}]
        if {abs($count * $unit - $width) > 1e-6} {error "$member: w $width is no multiple of the $group unit $unit"}
        dict incr members $terminals($member) $count
    }
    set pattern [centroid $members]
    puts "sense: $group in common centroid, by drain: [lmap nets $pattern {lindex $nets 0}]"

    # Fold the pattern's mirror half into a second row, if the group has one
    set cell [device_cell $type $unit $l 1]
    set rail [dict get $rails $type]
    set dummy [list $cell [list $rail $rail] [list $rail]]
    set halves [list $row $pattern]
    if {$second_row ne ""} {
        set half [expr {[llength $pattern] / 2}]
        set halves [list $row [lrange $pattern 0 $half-1] $second_row [lrange $pattern $half end]]
    }
    # Mirror every other unit of a one-row group, so that neighbouring units
    # face source to source or drain to drain. The centroid orders give each
    # device as many mirrored units as plain ones.
    foreach {place units} $halves {
        lappend items($place) $dummy
        set position 0
        foreach nets $units {
            lassign $nets drain gate source
            if {$second_row eq "" && [incr position] % 2 == 0} {lassign [list $source $drain] drain source}
            lappend items($place) [list $cell [list $drain $source] [list $gate]]
        }
        lappend items($place) $dummy
        lappend owners($place) {*}[lrepeat [expr {[llength $units] + 2}] $group]
    }
}

# Fill the bank rows with identical stacks
set bank_rows {}
set stack [device_cell n [dict get $bank w] [dict get $bank l] 2 0]
for {set index 0} {$index < [dict get $bank count]} {incr index} {
    set row bank[expr {$index / [dict get $bank per_row]}]
    if {$row ni $bank_rows} {
        lappend bank_rows $row
        set items($row) {}
    }
    lappend items($row) [list $stack [dict get $bank columns] [dict get $bank gates]]
}
set all_rows {}
foreach row $bank_rows {lappend all_rows $row n}

# Bring the devices named in a row order to the front of their row
foreach {row order} $row_orders {
    set front {}
    set back {}
    foreach item $items($row) owner $owners($row) {
        set rank [lsearch -exact $order $owner]
        if {$rank < 0} {lappend back $item} else {lappend front [list $rank $item]}
    }
    set items($row) [concat [lmap entry [lsort -integer -index 0 $front] {lindex $entry 1}] $back]
}
set all_rows [concat $all_rows $rows]

# Line up the logic rows column by column
proc item_width {item} {
    set cell [lindex $item 0]
    expr {[dict get $cell right] - [dict get $cell left]}
}
foreach row $logic_rows {set items($row) {}}
set x [expr {$left + 1.6}]
foreach {upper lower} $logic_columns {
    set spans {}
    foreach side [list $upper $lower] {
        set span [expr {-$diffusion_gap}]
        foreach name $side {set span [expr {$span + [item_width $item_of($name)] + $diffusion_gap}]}
        lappend spans $span
    }
    set column_width [tcl::mathfunc::max {*}$spans]
    foreach side [list $upper $lower] span $spans row $logic_rows {
        set start [expr {$x + ($column_width - $span) / 2.0}]
        foreach name $side {
            if {[lindex $devices [lsearch -index 0 $devices $name] 6] ne $row} {error "$name is listed in a $row column but not drawn there"}
            lappend items($row) [concat $item_of($name) $start]
            set start [expr {$start + [item_width $item_of($name)] + $diffusion_gap}]
        }
    }
    set x [expr {$x + $column_width + $diffusion_gap}]
}
set listed [concat {*}$logic_columns]
foreach entry $devices {
    lassign $entry name - - - - - row
    if {$row in $logic_rows && $name ni $listed} {error "$name is in $row but in no logic column"}
}

# Collect a stub in its row's channel, each net listed once
proc add_stub {row kind net x} {
    global stub_positions channel_nets
    if {![info exists stub_positions($row,$kind,$net)]} {lappend channel_nets($row,$kind) $net}
    lappend stub_positions($row,$kind,$net) $x
}

# Plan each row along x and collect its stubs by channel
set content_right 0.0
foreach {row type} $all_rows {
    set x $left
    set placed {}
    set ties {}
    if {$type eq "p"} {
        lappend ties $x
        set x [expr {$x + 1.0 + 0.6}]
    }
    foreach item $items($row) {
        lassign $item cell columns gates start
        if {$start ne ""} {set x $start}
        set origin_x [expr {$x - [dict get $cell left]}]
        lappend placed [list $cell $origin_x $columns $gates]
        foreach kind {sd gate} nets [list $columns $gates] positions [list [dict get $cell columns] [dict get $cell gates]] {
            foreach net $nets position $positions {
                if {$net ne "."} {add_stub $row $kind $net [expr {$origin_x + $position}]}
            }
        }
        set x [expr {$origin_x + [dict get $cell right] + $diffusion_gap}]
    }
    if {$type eq "p"} {
        set x [expr {$x - $diffusion_gap + 0.6}]
        lappend ties $x
        set x [expr {$x + 1.0}]
        foreach tie $ties {add_stub $row sd VPWR [expr {$tie + 0.5}]}
    }
    foreach kind {gate sd} {
        if {![info exists channel_nets($row,$kind)]} {set channel_nets($row,$kind) {}}
    }
    set plan($row) [list $placed $ties]
    set content_right [expr {max($content_right, $x)}]
}

# Number the channels from the bottom up
set level_count 0
foreach {row type} $all_rows {
    foreach kind {gate sd} {
        set level($row,$kind) $level_count
        foreach net $channel_nets($row,$kind) {dict lappend spans $net [list $row $kind]}
        incr level_count
    }
}

# List the stubs of the tight nets, which other trunks keep clear of
set tight_stubs {}
foreach net $tight_nets {
    if {![dict exists $spans $net]} continue
    foreach channel [dict get $spans $net] {
        foreach x $stub_positions([join $channel ,],$net) {lappend tight_stubs [list $level([join $channel ,]) $x]}
    }
}

# Plan the capacitors along the top, each terminal free to move under its
# plate. The largest go first, so that the small bias hold, whose terminals
# cannot move, lies at the right end clear of the tight trunks.
set cap_left [expr {$left + 0.5}]
set cap_plans {}
foreach capacitor [lsort -real -decreasing -index 1 $capacitors] {
    lassign $capacitor name w l top_net bottom_net
    set center_x [expr {$cap_left + $w / 2.0 + 0.6}]
    lappend cap_plans [list $name $w $l $center_x [expr {$w / 2.0 - 1.02}] $top_net $bottom_net]
    set cap_left [expr {$cap_left + $w + 1.2 + 1.5}]
}
set content_right [expr {max($content_right, $cap_left)}]

# List a net's stub positions, one list a channel
proc channel_stubs {net} {
    global spans stub_positions
    if {![dict exists $spans $net]} {return {}}
    lmap channel [dict get $spans $net] {set stub_positions([join $channel ,],$net)}
}

# Place a trunk where it adds the least wire load
proc place_trunk {net low high first last} {
    global trunks reach
    set channels [channel_stubs $net]
    set best ""
    for {set x $first} {$x <= $last + 1e-6} {set x [expr {$x + 0.05}]} {
        if {[crowded $x $low $high]} continue
        set load [trunk_load $net $channels $x $low $high]
        if {$best eq "" || $load < $best_load - 1e-6} {
            set best $x
            set best_load $load
        }
    }
    if {$best eq ""} {error "no room for the $net trunk"}
    set trunk [list $net [expr {round($best * 200.0) / 200.0}]]
    set reach($trunk) [list $low $high]
    lappend trunks $trunk
    return [lindex $trunk 1]
}

# Sort the nets that span channels, the shortest first
set trunks {}
set tight_order {}
set other_order {}
foreach net [dict keys $spans] {
    set channels [dict get $spans $net]
    if {[llength $channels] < 2} continue
    set levels [lmap channel $channels {set level([join $channel ,])}]
    set entry [list $net [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}] \
        [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]]
    if {$net in $tight_nets} {lappend tight_order $entry} else {lappend other_order $entry}
}

# Give a net a Metal4 trunk within reach of its stubs
proc free_trunk {entry} {
    global left content_right
    lassign $entry net - low high
    set xs [concat {*}[channel_stubs $net]]
    place_trunk $net $low $high [expr {max($left, [tcl::mathfunc::min {*}$xs] - 4.0)}] \
        [expr {min($content_right, [tcl::mathfunc::max {*}$xs] + 4.0)}]
}

# Place the tight trunks first
foreach entry [lsort -integer -index 1 $tight_order] {free_trunk $entry}

# Drop a trunk from each capacitor terminal, the first VSS one down to the tie ring
set cap_places {}
foreach cap_plan $cap_plans {
    lassign $cap_plan name w l center_x reach_x top_net bottom_net
    set terminal_x {}
    foreach net [list $bottom_net $top_net] first [list [expr {$center_x - $reach_x}] ""] \
            last [list [expr {$center_x + $reach_x - 1.96}] [expr {$center_x + $reach_x}]] {
        if {$first eq ""} {set first [expr {[lindex $terminal_x 0] + 1.96}]}
        set low $level_count
        if {[dict exists $spans $net]} {
            set low [tcl::mathfunc::min {*}[lmap channel [dict get $spans $net] {set level([join $channel ,])}]]
        }
        if {$net eq "VSS" && [lsearch -index 0 $trunks VSS] < 0} {set low -1}
        lappend terminal_x [place_trunk $net $low $level_count $first $last]
    }
    lassign $terminal_x bottom_x top_x
    lappend cap_places [list $name $w $l $center_x $top_x $bottom_x]
}

# Give every other net that spans channels its trunk
foreach entry [lsort -integer -index 1 $other_order] {
    if {[lsearch -index 0 $trunks [lindex $entry 0]] < 0} {free_trunk $entry}
}
puts "sense: [llength $trunks] trunks"

# Pack each channel onto tracks, with the tight nets next to the row, nets
# that leave downward at the bottom and nets that leave upward at the top
foreach {row type} $all_rows {
    foreach kind {gate sd} {
        set here $level($row,$kind)
        foreach side {near low middle high} {set waiting($side) {}}
        foreach net $channel_nets($row,$kind) {
            set xs $stub_positions($row,$kind,$net)
            set reaches {}
            foreach trunk [lsearch -index 0 -inline -all $trunks $net] {
                lappend xs [lindex $trunk 1]
                lappend reaches {*}$reach($trunk)
            }
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.3)}]
            set extent($row,$kind,$net) [list $x1 $x2]
            if {$net in $tight_nets} {
                set side near
            } elseif {$reaches eq ""} {
                set side [expr {$kind eq "sd" ? "low" : "high"}]
            } elseif {[tcl::mathfunc::min {*}$reaches] < $here && [tcl::mathfunc::max {*}$reaches] > $here} {
                set side middle
            } elseif {[tcl::mathfunc::max {*}$reaches] > $here} {
                set side high
            } else {
                set side low
            }
            lappend waiting($side) [list $net $x1 $x2 [llength $stub_positions($row,$kind,$net)]]
        }
        set stack {}
        set sides [expr {$kind eq "sd" ? {near low middle high} : {low middle high near}}]
        foreach side $sides {
            set tracks {}
            set order [lsort -real -index 1 $waiting($side)]
            if {$side eq "near"} {set order [lsort -integer -decreasing -index 3 $order]}
            foreach segment $order {
                set track 0
                while {$track < [llength $tracks] && ![fits $segment $tracks $track]} {incr track}
                if {$track == [llength $tracks]} {lappend tracks {}}
                lset tracks $track [concat [lindex $tracks $track] [list $segment]]
            }
            if {$side eq "high" || ($side eq "near" && $kind eq "gate")} {set tracks [lreverse $tracks]}
            foreach track $tracks {
                if {[llength $stack] && [alongside [lindex $stack end] $track]} {lappend stack {}}
                lappend stack $track
            }
        }
        set count [llength $stack]
        for {set track 0} {$track < $count} {incr track} {
            foreach segment [lindex $stack $track] {set track_index($row,$kind,[lindex $segment 0]) $track}
        }
        set track_count($row,$kind) $count
    }
}

# Place rows with a gate channel below and a source-drain channel above each
set y 2.0
foreach {row type} $all_rows {
    lassign $plan($row) placed ties
    puts "sense: placing row $row ([llength $placed] items) at y = [um $y]"
    foreach net $channel_nets($row,gate) {
        set track_y($row,gate,$net) [expr {$y + 0.3 + $track_index($row,gate,$net) * $track_pitch}]
    }
    set via_y [expr {$y + 0.3 + ($track_count($row,gate) - 1) * $track_pitch + 0.5}]
    set gate_line [expr {$via_y + 0.6}]
    set top $gate_line
    set bottom $gate_line
    set stubs {}

    # Tie the well of a PMOS row at both ends
    if {$type eq "p"} {
        set top [expr {$gate_line + 1.6}]
        foreach tie $ties {well_tie $tie $gate_line}
    }

    foreach entry $placed {
        lassign $entry cell origin_x columns gates
        set origin_y [expr {$gate_line - [dict get $cell gate_y]}]
        getcell [dict get $cell name] [dict get $cell orient] child 0 0 parent [um $origin_x] [um $origin_y]
        lassign [dict get $cell bbox] bx1 by1 bx2 by2
        set top [expr {max($top, $origin_y + $by2)}]
        set bottom [expr {min($bottom, $origin_y + $by1)}]
        set contact_y [expr {$origin_y + [dict get $cell contact_y]}]
        set pad_y [expr {$origin_y + [dict get $cell via_y]}]
        for {set column 0} {$column < [llength $columns]} {incr column} {
            set net [lindex $columns $column]
            set column_x [expr {$origin_x + [lindex [dict get $cell columns] $column]}]
            if {$net eq "."} {
                # Stretch an unrouted contact's via pad to the minimum Metal2 area
                paint_box m2 [expr {$column_x - 0.1}] [expr {$pad_y - 0.1}] [expr {$column_x + 0.1}] [expr {$pad_y + 0.7}]
            } else {
                lappend stubs [list sd $net $column_x $pad_y]
            }
            # Lengthen the contact's Metal1 upward, since a narrow device leaves it under the minimum area
            paint_box m1 [expr {$column_x - 0.13}] $contact_y [expr {$column_x + 0.13}] [expr {$contact_y + 0.4}]
        }
        for {set finger 0} {$finger < [llength $gates]} {incr finger} {
            set net [lindex $gates $finger]
            if {$net eq "."} continue
            set gate_x [expr {$origin_x + [lindex [dict get $cell gates] $finger]}]
            paint_box m1 [expr {$gate_x - 0.13}] [expr {$via_y - 0.15}] [expr {$gate_x + 0.13}] $gate_line
            paint_box via1 [expr {$gate_x - 0.1}] [expr {$via_y - 0.1}] [expr {$gate_x + 0.1}] [expr {$via_y + 0.1}]
            lappend stubs [list gate $net $gate_x $via_y]
        }
    }
    if {$type eq "p"} {
        paint_box nwell [expr {[lindex $ties 0] - 0.4}] $bottom [expr {[lindex $ties end] + 1.0 + 0.4}] $top
    }

    # Run each stub on Metal2 to its track in the channel above or below
    foreach net $channel_nets($row,sd) {
        set track_y($row,sd,$net) [expr {$top + 0.5 + $track_index($row,sd,$net) * $track_pitch}]
    }
    foreach stub $stubs {
        lassign $stub kind net stub_x stub_y
        set track $track_y($row,$kind,$net)
        if {$kind eq "sd"} {
            paint_box m2 [expr {$stub_x - 0.1}] $stub_y [expr {$stub_x + 0.1}] [expr {$track + 0.15}]
        } else {
            paint_box m2 [expr {$stub_x - 0.1}] [expr {$track - 0.15}] [expr {$stub_x + 0.1}] [expr {$stub_y + 0.15}]
        }
        paint_box via2 [expr {$stub_x - 0.1}] [expr {$track - 0.1}] [expr {$stub_x + 0.1}] [expr {$track + 0.1}]
    }
    set y [expr {$top + 0.5 + ($track_count($row,sd) - 1) * $track_pitch + 0.5}]
}
set cap_bottom [expr {$y + 3.0}]

# Draw the tracks and join them to their trunks
foreach {row type} $all_rows {
    foreach kind {gate sd} {
        foreach net $channel_nets($row,$kind) {
            set track $track_y($row,$kind,$net)
            foreach trunk [lsearch -index 0 -inline -all $trunks $net] {
                set trunk_x [lindex $trunk 1]
                paint_box via3 [expr {$trunk_x - 0.1}] [expr {$track - 0.1}] [expr {$trunk_x + 0.1}] [expr {$track + 0.1}]
                lappend trunk_y($trunk) $track
            }
            lassign $extent($row,$kind,$net) x1 x2
            paint_box m3 [expr {$x1 - 0.15}] [expr {$track - 0.13}] [expr {$x2 + 0.15}] [expr {$track + 0.13}]
            set label_at($net) [list m3 [expr {$x1 - 0.12}] $track]
        }
    }
}

# Place the capacitors, each plate with a tab down to its trunk
set cell_top $y
foreach place $cap_places {
    lassign $place name w l center_x top_x bottom_x
    lassign $terminals($name) top_net - bottom_net
    puts "sense: placing $name"
    set cap_name [string map {. p} [format "cmim_w%g_l%g" $w $l]]
    if {![info exists cells($cap_name)]} {
        cellname create $cap_name
        load $cap_name
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l doports 0]]
        save $cap_name
        load sense
        set cells($cap_name) 1
    }
    set plate [expr {$l / 2.0 + 0.6}]
    set center_y [expr {$cap_bottom + $plate}]
    getcell $cap_name child 0 0 parent [um $center_x] [um $center_y]
    paint_box m5 [expr {$bottom_x - 0.31}] [expr {$cap_bottom - 1.6}] [expr {$bottom_x + 0.31}] [expr {$cap_bottom + 0.5}]
    paint_box via4 [expr {$bottom_x - 0.1}] [expr {$cap_bottom - 1.5}] [expr {$bottom_x + 0.1}] [expr {$cap_bottom - 1.3}]
    lappend trunk_y([list $bottom_net $bottom_x]) [expr {$cap_bottom - 1.4}]

    # Bring the top plate down on TopMetal1 to a TopVia1 beside the bottom plate
    paint_box m5 [expr {$top_x - 0.31}] [expr {$cap_bottom - 2.4}] [expr {$top_x + 0.31}] [expr {$cap_bottom - 0.8}]
    paint_box via5 [expr {$top_x - 0.31}] [expr {$cap_bottom - 1.42}] [expr {$top_x + 0.31}] [expr {$cap_bottom - 0.8}]
    paint_box m6 [expr {$top_x - 0.82}] [expr {$cap_bottom - 1.8}] [expr {$top_x + 0.82}] [expr {$center_y - $l / 2.0 + 1.0}]
    paint_box via4 [expr {$top_x - 0.1}] [expr {$cap_bottom - 2.3}] [expr {$top_x + 0.1}] [expr {$cap_bottom - 2.1}]
    lappend trunk_y([list $top_net $top_x]) [expr {$cap_bottom - 2.2}]
    set cell_top [expr {max($cell_top, $center_y + $plate)}]
}

# Draw the substrate tie ring and stack the VSS trunk onto it
select top cell
lassign [box values] - - content_right -
set ring_right [expr {$content_right + 1.4}]
set ring_top [expr {$cell_top + 1.4}]
puts "sense: tie ring [um $ring_right] by [um $ring_top]"
foreach {x1 y1 x2 y2} [list 0 0 $ring_right 0.6  0 [expr {$ring_top - 0.6}] $ring_right $ring_top \
        0 0 0.6 $ring_top  [expr {$ring_right - 0.6}] 0 $ring_right $ring_top] {
    paint_box psd $x1 $y1 $x2 $y2
    paint_box psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}
set vss_x [lindex [lsearch -index 0 -inline $trunks VSS] 1]
paint_box via1 [expr {$vss_x - 0.1}] 0.2 [expr {$vss_x + 0.1}] 0.4
paint_box m2 [expr {$vss_x - 0.2}] 0.1 [expr {$vss_x + 0.2}] 0.5
paint_box via2 [expr {$vss_x - 0.1}] 0.2 [expr {$vss_x + 0.1}] 0.4
paint_box m3 [expr {$vss_x - 0.2}] 0.1 [expr {$vss_x + 0.2}] 0.5
paint_box via3 [expr {$vss_x - 0.1}] 0.2 [expr {$vss_x + 0.1}] 0.4
lappend trunk_y([list VSS $vss_x]) 0.3

# Draw the trunks
foreach trunk [lreverse $trunks] {
    lassign $trunk net x
    set y1 [tcl::mathfunc::min {*}$trunk_y($trunk)]
    set y2 [tcl::mathfunc::max {*}$trunk_y($trunk)]
    paint_box m4 [expr {$x - 0.13}] [expr {$y1 - 0.15}] [expr {$x + 0.13}] [expr {$y2 + 0.15}]
    set label_at($net) [list m4 $x [expr {$y2 + 0.12}]]
}

# Label the ports in their subcircuit order
set index 0
foreach port $ports {
    lassign $label_at($port) layer x y
    box values [um $x] [um $y] [um $x] [um $y]
    label $port c $layer
    select area label
    port make [incr index]
    select clear
}

# Write the cell
select top cell
lassign [box values] x1 y1 x2 y2
puts "sense: cell is [format %.2f [expr {$x2 - $x1}]] by [format %.2f [expr {$y2 - $y1}]] um"
save sense
gds write sense_magic.gds

# Add the marks that Magic leaves out of its GDS: EXTBlock on poly resistors, and nSD on rhigh
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
grow = round(0.18 / layout.dbu)
for cell in layout.each_cell():
    marks = {"rhigh": ((111, 0), (7, 0)), "rppd": ((111, 0),)}.get(cell.name.split("_")[0], ())
    poly = db.Region(cell.shapes(layout.layer(5, 0)))
    body = db.Region(cell.shapes(layout.layer(128, 0)))
    for mark in marks:
        cell.shapes(layout.layer(*mark)).insert((poly + body).merged().interacting(body).sized(grow))
layout.write(sys.argv[2])
} sense_magic.gds sense.gds
file delete sense_magic.gds
puts "sense: wrote [file join $build sense.gds]"
quit -noprompt
