# SIZES
set x_vssa       0.0     ;# guard ring's left side, with the vssa strap over it
set x_vdda       1.3     ;# vdda strap
set well_left    1.9
set x_dev        2.8     ;# first device's diffusion
set device_gap   0.5
set outside_gap  0.95    ;# room for a gate riser left of its device
set tap_gap      0.45    ;# tap diffusion to device diffusion
set track_pitch  0.8
set trunk_pitch  0.8
set y_first_rail 1.5
set mim_w        15      ;# timer capacitor
set mim_l        15

set gds_out build/layout/wta_bias.gds

# DRAWING PRIMITIVES
proc grid {value} {return [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer x1 x2 y width} {rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]}
proc vwire {layer x y1 y2 width} {rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26}
proc via2 {x y} {square m2 $x $y 0.37; square m3 $x $y 0.5; square via2 $x $y 0.28}
proc via3 {x y} {square m3 $x $y 0.5; square m4 $x $y 0.5; square via3 $x $y 0.32}

# Via on a contact strip, narrow across the strip
proc strip_via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

# Tap strip of nsd (an n-well) or psd (the substrate) on li and metal 1
proc tap {type x1 x2 y} {
    set contact [dict get {nsd nsc psd psc} $type]
    rect $type $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.02}] [expr {$y - 0.085}] [expr {$x2 - 0.02}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ROWS
# Rows run from the bottom up, each of one device type above its own tap rail,
# every device with its gate contact on top. A device is written as its name,
# W, L, the nets on its left strip, gate and right strip, and the terminals
# that rise on metal 2 to the row's metal 3 tracks: L and R are the strips, G
# the gate's middle. A gate shorter than 0.5 um is too close to its own strips
# for a riser, so it rises over a strip that has none (Gl, Gr) or left of the
# device (Gx). "at NAME" starts the next device at the left edge of NAME in
# an earlier row. The track table gives each rising net its track above the
# row, 0 the lowest. Strips on the row's supply, diodes, shared diffusion nets
# of neighbours and gates of neighbours of one width are joined on metal 1.
set rows {}
proc row {type tracks table} {
    global rows
    set devices {}
    set at ""
    while {[llength $table]} {
        if {[lindex $table 0] eq "at"} {
            set at [lindex $table 1]
            set table [lrange $table 2 end]
            continue
        }
        lappend devices [list {*}[lrange $table 0 6] $at]
        set at ""
        set table [lrange $table 7 end]
    }
    lappend rows [list $type $tracks $devices]
}

# Pull-down chains of the boost, each ending in its switch, gates on vdda
row n {boost 0 ptail 1} {
    Mtd0   0.5  20   vssa      vdda      taildn1   -
    Mtd1   0.5  20   taildn1   vdda      taildn2   -
    Mtd2   0.5  20   taildn2   vdda      taildn3   -
    Mtd3   0.5  20   taildn3   vdda      taildn    -
    Mtw    0.42 0.15 taildn    boost     ptail     {Gl R}
}
row n {boost 0 pcas 1} {
    Mcd0   0.5  20   vssa      vdda      casdn1    -
    Mcd1   0.5  20   casdn1    vdda      casdn2    -
    Mcd2   0.5  20   casdn2    vdda      casdn3    -
    Mcd3   0.5  20   casdn3    vdda      casdn     -
    Mcw    0.42 0.15 casdn     boost     pcas      {Gl R}
}
row n {boost 0 pstarve 1} {
    Msn0   0.5  20   vssa      vdda      stadn1    -
    Msn1   0.5  20   stadn1    vdda      stadn2    -
    Msn2   0.5  20   stadn2    vdda      stadn3    -
    Msn3   0.5  20   stadn3    vdda      stadn     -
    Msw0   0.42 0.15 stadn     boost     pstarve   {Gl R}
}
row n {boost 0 boostp 1} {
    Mbr0   0.5  20   vssa      vdda      boostr1   -
    Mbr1   0.5  20   boostr1   vdda      boostr2   -
    Mbr2   0.5  20   boostr2   vdda      boostr3   -
    Mbr3   0.5  20   boostr3   vdda      boostr    -
    Mbs    0.42 0.15 boostr    boost     boostp    {Gl R}
}

# Timer discharge in two rows
row n {timer4 0} {
    Mtn0   0.5  20   vssa      vdda      timer1    -
    Mtn1   0.5  20   timer1    vdda      timer2    -
    Mtn2   0.5  20   timer2    vdda      timer3    -
    Mtn3   0.5  20   timer3    vdda      timer4    R
}
row n {timer4 0 timer 1 pdb 2} {
    Mtn4   0.5  20   timer4    vdda      timer5    L
    Mtn5   0.5  20   timer5    vdda      timer6    -
    Mtn6   0.5  20   timer6    vdda      timer7    -
    Mtn7   0.5  20   timer7    vdda      timerd    -
    Mtx    0.42 0.15 timerd    pdb       timer     {Gl R}
}

# Keep-alive diodes, CG replica, cascodes, clamps
row n {nib 0} {
    Mbd0   1    20   nib       nib       vssa      L
    Mbd1   1    20   vssa      nib       nib       -
    Mbd2   1    20   nib       nib       vssa      -
    Mbd3   1    20   vssa      nib       nib       -
}
row n {iref 0 nib 1 boost 1 vcg 2 pdb 2 tailx 3 ptail 3 nk 4 stax 5 pstarve 5 nkx 6 pd 6 timern 7} {
    Mbd4   1    20   nib       nib       vssa      L
    Mgl0   1    16   vssa      vcg       cgl       G
    Mgl1   1    17   cgl       vcg       cgs       -
    Mg0    4    1    cgs       vcg       cg1       -
    Mg1    4    1    cg1       vcg       cg2       -
    Mg2    4    1    cg2       vcg       cg3       -
    Mg3    4    1    cg3       vcg       vcg       R
    Mm2    8    1    nkx       vcg       nk        {L G R}
    Mtc    8    1    tailx     vcg       ptail     {L R}
    Msc    8    1    stax      vcg       pstarve   {L R}
    Mzg    0.42 0.15 vcg       pd        vssa      {L Gr}
    Mzb    0.42 0.15 vssa      pd        nib       R
    Mst    1    4    vcg       nk        nk        L
    Mzk    0.42 0.15 nk        pd        vssa      {L Gr}
    Mzr    0.42 0.15 vssa      pd        iref      R
    Msw    1    0.15 iref      pdb       nk        {Gl R}
    Mpdn   1    0.15 pdb       pd        vssa      {L Gr}
    Mnr2   0.42 0.15 vssa      pd        boost     {Gl R}
    Mnr3   0.42 0.15 boost     timern    vssa      Gr
}

# The nk mirror's W=1 L=4 units in one common centroid: the master unit in the
# middle, the tail sink's two units either side of it, the starve and cascode
# sinks' four units alternating outwards, so every group has the row's centre
# as its centroid. Dummies on vssa close both ends. The timer inverters and
# the boost sequence follow outside the dummies.
row n {nk 0 cass1 1 boostn 1 holdn 1 stas1 2 stas2 2 stas3 2 stax 2 pcas 2 cass2 3 cass3 3 timer 3
        timerb 3 boost 3 parkn 3 tails1 4 tailx 4 timera 4 timern 4 park 4 nkx 5 hold 5} {
    Mdk0   1    4    vssa      vssa      vssa      -
    Mcs0   1    4    vssa      nk        cass1     {G R}
    Mss0   1    4    vssa      nk        stas1     R
    Mcs1   1    4    cass1     nk        cass2     {L R}
    Mss1   1    4    stas1     nk        stas2     {L R}
    Mts0   1    4    tails1    nk        vssa      L
    Mm1    1    4    vssa      nk        nkx       R
    Mts1   1    4    tails1    nk        tailx     {L R}
    Mss2   1    4    stas2     nk        stas3     {L R}
    Mcs2   1    4    cass2     nk        cass3     {L R}
    Mss3   1    4    stas3     nk        stax      {L R}
    Mcs3   1    4    cass3     nk        pcas      {L R}
    Mdk1   1    4    vssa      vssa      vssa      -
    Mti0n  0.42 1    vssa      timer     timera    {G R}
    Mti1n  0.42 0.15 timerb    timera    vssa      {L Gr}
    Mti2n  0.42 0.15 vssa      timerb    timern    {Gl R}
    Mq0n   0.42 0.15 boostn    boost     vssa      {L Gr}
    Mq1n   0.42 0.15 vssa      boostn    hold      {Gl R}
    Mq2n   0.42 0.15 holdn     hold      vssa      {L Gr}
    Mq3n   0.42 0.15 vssa      holdn     park      {Gl R}
    Mq4n   0.42 0.15 vssa      park      parkn     {Gl R}
}

# Clamp diodes, each set beside its transmission gate and park switch
row n {hold 0 nk 1 nib 2 ptail 2 nkclamp 3 nibclamp 3 pstarve 3 parkn 4 vcg 5 staclamp 5
        vcgclamp 6 tailclamp 6} {
    Mkgn   2    0.15 nk        hold      nkclamp   {L Gx R}
    Mkp    0.42 0.15 nkclamp   parkn     vssa      Gr
    Mkc0   1    4    vssa      nkclamp   nkclamp   R
    Mkc1   1    4    nkclamp   nkclamp   vssa      -
    Mkc2   1    4    vssa      nkclamp   nkclamp   -
    Mkc3   1    4    nkclamp   nkclamp   vssa      -
    Mkc4   1    4    vssa      nkclamp   nkclamp   -
    Mkc5   1    4    nkclamp   nkclamp   vssa      -
    Mggn   2    0.15 vcg       hold      vcgclamp  {L Gx R}
    Mgp    0.42 0.15 vcgclamp  parkn     vssa      Gr
    Mgc0   1    4    vssa      vcgclamp  vcgclamp  R
    Mgc1   1    4    vcgclamp  vcgclamp  vssa      -
    Mbgn   2    0.15 nib       hold      nibclamp  {L Gx R}
    Mbp    0.42 0.15 nibclamp  parkn     vssa      Gr
    Mbc0   1    1    vssa      nibclamp  nibclamp  R
    Mbc1   1    1    nibclamp  nibclamp  vssa      -
    Mbc2   1    1    vssa      nibclamp  nibclamp  -
    Mbc3   1    1    nibclamp  nibclamp  vssa      -
    Mbc4   1    1    vssa      nibclamp  nibclamp  -
    Mbc5   1    1    nibclamp  nibclamp  vssa      -
    Mbc6   1    1    vssa      nibclamp  nibclamp  -
    Mbc7   1    1    nibclamp  nibclamp  vssa      -
    Mbc8   1    1    vssa      nibclamp  nibclamp  -
    Mbc9   1    1    nibclamp  nibclamp  vssa      -
    Mbc10  1    1    vssa      nibclamp  nibclamp  -
    Mbc11  1    1    nibclamp  nibclamp  vssa      -
    Mbc12  1    1    vssa      nibclamp  nibclamp  -
    Mtgn   2    0.15 tailclamp hold      ptail     {L Gx R}
    Msgn   2    0.15 staclamp  hold      pstarve   {L R}
}

# The boost drive's four 1:1 copies symmetric about its diode, the nib pair outermost
row p {nib 0 hold 0 boostn 1 nk 1 nkup 2 vcg 2 nibclamp 2 tailclamp 2 boostp 3 vcgup 4 staclamp 4
        nkclamp 4 vcgclamp 4 ptail 4 park 5 holdn 6 pstarve 7} {
    Mbw0   0.42 0.35 nib       boostn    nibup0    {L Gr}
    Mbu0   1    2    nibup0    boostp    vdda      -
    Mku    1    2    vdda      boostp    nkup      R
    Mbd    1    2    boostp    boostp    vdda      L
    Mgu    1    2    vdda      boostp    vcgup     R
    Mbu1   1    2    vdda      boostp    nibup1    -
    Mbw1   0.42 0.35 nibup1    boostn    nib       {Gl R}
    Mkw    0.42 0.35 nkup      boostn    nk        {L R}
    Mgw    0.42 0.35 vcgup     boostn    vcg       {L R}
    Msk0   1    1    staclamp  staclamp  vdda      L
    Msk1   1    1    vdda      staclamp  staclamp  -
    Msk2   1    1    staclamp  staclamp  vdda      -
    Msk3   1    1    vdda      staclamp  staclamp  -
    Msk4   1    1    staclamp  staclamp  vdda      -
    Msk5   1    1    vdda      staclamp  staclamp  -
    Msp    0.42 0.35 staclamp  park      vdda      Gr
    Msgp   2    0.35 staclamp  holdn     pstarve   {L Gx R}
    Mkgp   2    0.35 nk        holdn     nkclamp   {L R}
    Mggp   2    0.35 vcg       holdn     vcgclamp  {L R}
    Mbgp   2    0.35 nibclamp  holdn     nib       {L R}
    Mbk    0.42 0.35 boostp    hold      vdda      {L Gr}
    Mtq    0.42 0.35 vdda      park      tailclamp {Gl R}
    Mtgp   2    0.35 tailclamp holdn     ptail     {Gl R}
}

# The keep-alive and replica units symmetric about the starve diode. The timer
# inverters' and the boost sequence's pfets stand over their nfets in the
# mirror row, so the trunks between them are short.
row p {nib 0 pdb 0 vcg 1 pd 1 pstarve 2 boostn 3 holdn 3 parkn 3 ptail 4 pcas 5 casq 6 timer 6
        timerb 6 boost 6 hold 6 park 6 timera 7 timern 7} {
    Mbs0   1    4    nib       pstarve   vdda      L
    Mgs0   1    4    vdda      pstarve   vcg       R
    Msd    1    4    pstarve   pstarve   vdda      L
    Mgs1   1    4    vdda      pstarve   vcg       R
    Mbs1   1    4    nib       pstarve   vdda      L
    Mzs    0.42 0.35 vdda      pdb       pstarve   {Gl R}
    Mzt    0.42 0.35 ptail     pdb       vdda      L
    Mzc    0.42 0.35 vdda      pdb       pcas      R
    Mzq    0.42 0.35 casq      pdb       vdda      L
    Mpdp   2    0.35 vdda      pd        pdb       {Gl R}
    at Mti0n
    Mtp    0.42 0.35 timer     pdb       vdda      {L Gr}
    Mti0p  0.42 1    vdda      timer     timera    {G R}
    Mti1p  0.42 0.35 timerb    timera    vdda      {L Gr}
    Mti2p  0.42 0.35 vdda      timerb    timern    {Gl R}
    Mnr0   0.42 0.35 vdda      pd        boostx    Gr
    Mnr1   0.42 0.35 boostx    timern    boost     {Gl R}
    Mq0p   0.42 0.35 boostn    boost     vdda      {L Gr}
    Mq1p   0.42 0.35 vdda      boostn    hold      {Gl R}
    Mq2p   0.42 0.35 holdn     hold      vdda      {L Gr}
    Mq3p   0.42 0.35 vdda      holdn     park      {Gl R}
    Mq4p   0.42 0.35 vdda      park      parkn     {Gl R}
}

# The W=4 L=4 lvt units: the cascode reference's four in the middle, the tail
# reference's eight split four and four around them and the two tail clamp
# units outside those, so the tail and cascode stacks both have the row's
# centre as their centroid. Dummies on vdda close both ends.
row plvt {tailclamp 0 pcas 0 ptail 1 tail4 2 casq 3 vcg 4 nib 5} {
    Mdt0   4    4    vdda      vdda      vdda      -
    Mtk0   4    4    vdda      tailclamp tailclamp R
    Mt0    4    4    vdda      ptail     tail1     G
    Mt1    4    4    tail1     ptail     tail2     -
    Mt2    4    4    tail2     ptail     tail3     -
    Mt3    4    4    tail3     ptail     tail4     R
    Mc0    4    4    vdda      casq      cas1      -
    Mc1    4    4    cas1      casq      cas2      -
    Mc2    4    4    cas2      casq      cas3      -
    Mc3    4    4    cas3      casq      casq      R
    Mt4    4    4    tail4     ptail     tail5     L
    Mt5    4    4    tail5     ptail     tail6     -
    Mt6    4    4    tail6     ptail     tail7     -
    Mt7    4    4    tail7     ptail     ptail     R
    Mtk1   4    4    tailclamp tailclamp vdda      L
    Mdt1   4    4    vdda      vdda      vdda      -
    Mc4    0.42 4    casq      pcas      pcas      {L R}
}

# TRUNKS AND PORTS
# Nets on several rows meet on metal 4 trunks. A trunk runs at the x of the
# device terminal given here, or, for the ports on the right and bottom
# edges, in a column right of the rows, in this order from the left.
# Right-edge ports leave their trunks on metal 3 at the array's label heights,
# taken with both blocks' lower edges in line, except nk, which leaves 0.375 um
# above at its own track. Top-edge ports run along a track of the top row to
# their place near the array and leave it on metal 4.
set trunks {
    boost     {Mnr1 R}
    boostn    {Mbw1 G}
    boostp    {Mbs R}
    casq      {Mc0 R}
    hold      {Mq1p R}
    holdn     {Mq2p L}
    nib       {Mbd0 L}
    nibclamp  {Mbgp L}
    nkclamp   {Mkgp R}
    nkx       {Mm2 L}
    park      {Mq3p R}
    parkn     {Mq4p R}
    staclamp  {Msgp L}
    stax      {Mss3 R}
    tailclamp {Mtgp L}
    tailx     {Mts1 R}
    timer     {Mtp L}
    timer4    {Mtn3 R}
    timera    {Mti0p R}
    timerb    {Mti1p L}
    timern    {Mti2p R}
    vcg       {Mgl0 G}
    vcgclamp  {Mggp R}
    pd        right
    pstarve   right
    nk        right
    pdb       right
    ptail     right
    pcas      right
}
set ports_right {nk 42.715 pdb 35.89 ptail 17.7 pcas 14.22}   ;# above the lower edge
set ports_top {nib 19.375 vcg 5.775}                           ;# left of the right edge
set ports_bottom {pd pstarve pdb}
set timer_row 5            ;# the timer capacitor's plate rises to this row's timer track

# DEVICE CELLS
# One cell per size, drawn by the kit's generator with its gate contact on
# top. The diffusion, the gate contact and the extent are read back.
proc cell_for {type w l} {
    global geometry
    set kind [dict get {n nfet_01v8 p pfet_01v8 plvt pfet_01v8_lvt} $type]
    set name [string map {. p} "wta_bias_${type}_${w}_$l"]
    if {[info exists geometry($name)]} {return $name}
    load $name
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]]
    set boxes {}
    foreach {key layer} [list diff [expr {$type eq "n" ? "ndiff" : "pdiff"}] poly polycont] {
        box values -100um -100um 100um 100um
        select area $layer
        dict set boxes $key [lmap value [select bbox] {expr {$value / 200.0}}]
        select clear
    }
    select top cell
    dict set boxes extent [lmap value [box values] {expr {$value / 200.0}}]
    set geometry($name) $boxes
    return $name
}

load wta_bias_mim
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $mim_w l $mim_l]]
select top cell
set mim_extent [lmap value [box values] {expr {$value / 200.0}}]

# PLACEMENT ALONG THE ROWS
set rows_right 0
set r 0
foreach row $rows {
    lassign $row type - devices
    set x $x_dev
    set i 0
    foreach device $devices {
        lassign $device name w l left gate right rises at
        if {$at ne ""} {
            set x [lindex $xs($where($at)) 0]
        } elseif {$i > 0} {
            set x [expr {$x + ("Gx" in $rises ? $outside_gap : $device_gap)}]
        }
        set cell($r,$i) [cell_for $type $w $l]
        lassign [dict get $geometry($cell($r,$i)) diff] dx1 - dx2
        lassign [dict get $geometry($cell($r,$i)) poly] px1 - px2
        set ox($r,$i) [grid [expr {$x - $dx1}]]
        set xs($r,$i) [list [expr {$ox($r,$i) + $dx1}] [expr {$ox($r,$i) + $dx2}] \
            [expr {$ox($r,$i) + $px1 - 0.03}] [expr {$ox($r,$i) + $px2 + 0.03}]]
        set where($name) $r,$i
        set x [expr {$ox($r,$i) + $dx2}]
        incr i
    }
    set row_right($r) $x
    set rows_right [expr {max($rows_right, $x)}]
    incr r
}

# Riser of a terminal: its x, and the height of its via
proc riser_x {r i terminal} {
    global xs
    lassign $xs($r,$i) x1 x2 a c
    switch $terminal {
        L - Gl {return [expr {$x1 + 0.145}]}
        R - Gr {return [expr {$x2 - 0.145}]}
        G      {return [expr {($a + $c) / 2.0}]}
        Gx     {return [expr {$x1 - 0.35}]}
    }
}
proc riser_y {r i terminal} {
    global diff_top pad_bottom
    if {$terminal in {L R}} {return [expr {$diff_top($r,$i) - 0.16}]}
    return [expr {$pad_bottom($r,$i) + 0.16}]
}

set x_trunk0 [expr {$rows_right + 1.2}]
set k 0
dict for {net at} $trunks {
    if {$at eq "right"} {
        set trunk_x($net) [expr {$x_trunk0 + $k * $trunk_pitch}]
        incr k
    } else {
        lassign $at name terminal
        set trunk_x($net) [riser_x {*}[split $where($name) ,] $terminal]
    }
}
set x_ring_right [expr {max($x_trunk0 + $k * $trunk_pitch + 0.6, $rows_right + 2.35)}]
set well_right [expr {$rows_right + 0.8}]
set edge_right [expr {$x_ring_right + 0.375}]
set edge_left [expr {$x_vssa - 0.375}]
set edge_bottom -0.375

# TIMER CAPACITOR
# The MIM sits over the left ends of the long chains, which carry no risers
# there. Its top plate rises on metal 4 to the timer track.
lassign $mim_extent mx1 my1 mx2 my2
set mim_x [expr {$x_dev + 0.3 - $mx1}]
set mim_y [expr {$y_first_rail + 0.5 - $my1}]
set mim_box [list [expr {$mim_x + $mx1}] [expr {$mim_y + $my1}] [expr {$mim_x + $mx2}] [expr {$mim_y + $my2}]]
set mim_riser_x [expr {$mim_x - 1.0}]

# DRAWING
load wta_bias
set y_rail $y_first_rail
set r 0
foreach row $rows {
    lassign $row type tracks devices
    set body [expr {$type eq "n" ? "vssa" : "vdda"}]
    set rail($r) $y_rail
    set base [expr {$y_rail + 0.25 + $tap_gap}]
    set top $base

    # Devices
    set i 0
    foreach device $devices {
        lassign $device name w l left gate right
        set geo $geometry($cell($r,$i))
        lassign [dict get $geo diff] - dy1 - dy2
        lassign [dict get $geo poly] - py1 - py2
        set oy [grid [expr {$base - $dy1}]]
        box values 0 0 0 0
        getcell $cell($r,$i) child 0 0 parent $ox($r,$i)um ${oy}um
        set diff_top($r,$i) [expr {$oy + $dy2}]
        set pad_bottom($r,$i) [expr {$oy + $py1 - 0.03}]
        set pad_top($r,$i) [expr {$oy + $py2 + 0.03}]
        set top [expr {max($top, $oy + [lindex [dict get $geo extent] 3], $oy + $py1 + 0.29)}]
        set nets($r,$i) [list $left $gate $right $w]
        incr i
    }
    set count $i

    # Tracks
    set track_count 0
    foreach {net slot} $tracks {set track_count [expr {max($track_count, $slot + 1)}]}
    set first_track [expr {$top + 0.55}]
    foreach {net slot} $tracks {set track_y($r,$net) [expr {$first_track + $slot * $track_pitch}]}
    set channel_top [expr {max($first_track + max(0, $track_count - 1) * $track_pitch + 0.75, $top + 1.2)}]
    set next_type [lindex $rows [expr {$r + 1}] 0]
    if {$next_type ne "" && ($next_type eq "n") != ($type eq "n")} {
        set channel_top [expr {$channel_top + 0.8}]
    }
    set row_top($r) $top
    set y_rail [grid [expr {$channel_top + 0.25}]]

    # Tap rail, on the guard ring or the vdda strap
    set y $rail($r)
    tap [expr {$type eq "n" ? "psd" : "nsd"}] [expr {$x_dev - 0.45}] [expr {$row_right($r) + 0.45}] $y
    if {$type eq "n"} {
        rect m1 [expr {$x_vssa - 0.15}] [expr {$y - 0.15}] $x_dev [expr {$y + 0.15}]
    } else {
        rect m1 [expr {$x_vdda - 0.16}] [expr {$y - 0.15}] $x_dev [expr {$y + 0.15}]
        via1 $x_vdda $y
    }

    # Local joins
    for {set i 0} {$i < $count} {incr i} {
        lassign $xs($r,$i) x1 x2 a c
        set y1 [expr {$y + 0.25 + $tap_gap}]
        set y2 $diff_top($r,$i)
        set g1 $pad_bottom($r,$i)
        set g2 [expr {$g1 + 0.32}]
        lassign $nets($r,$i) left gate right w
        set xl [expr {$x1 + 0.145}]
        set xr [expr {$x2 - 0.145}]

        # Dummy: one metal 1 plate over the device, down to the rail
        if {$left eq $body && $gate eq $body && $right eq $body} {
            rect m1 [expr {$x1 + 0.03}] [expr {$y - 0.15}] [expr {$x2 - 0.03}] $pad_top($r,$i)
            continue
        }

        foreach net [list $left $right] sx [list $xl $xr] {
            if {$net eq $body} {
                rect m1 [expr {$sx - 0.115}] [expr {$y - 0.15}] [expr {$sx + 0.115}] [expr {$y1 + 0.1}]
            }
            if {$net eq $gate} {
                rect m1 [expr {$sx - 0.115}] [expr {$y2 - 0.1}] [expr {$sx + 0.115}] $g2
                rect m1 [expr {min($sx - 0.115, $a)}] $g1 [expr {max($sx + 0.115, $c)}] $g2
            }
        }

        set j [expr {$i + 1}]
        if {$j == $count} continue
        lassign $nets($r,$j) next_left next_gate next_right next_w
        if {$next_left eq $body && $next_gate eq $body && $next_right eq $body} continue
        if {$right eq $next_left} {
            set next_x1 [lindex $xs($r,$j) 0]
            set height [expr {min($y2, $diff_top($r,$j)) - $y1}]
            rect m1 [expr {$xr - 0.115}] [expr {$y1 + 0.05}] [expr {$next_x1 + 0.26}] [expr {$y1 + $height - 0.05}]
        }
        if {$gate eq $next_gate && $w == $next_w} {
            rect m1 $c $g1 [lindex $xs($r,$j) 2] $g2
        }
    }

    # A vdda gate at the start of an n row runs on metal 1 to the vdda strap
    if {$type eq "n" && [lindex $nets($r,0) 1] eq "vdda"} {
        set a [lindex $xs($r,0) 2]
        set b $pad_bottom($r,0)
        rect m1 [expr {$x_vdda - 0.16}] $b $a [expr {$b + 0.32}]
        via1 $x_vdda [expr {$b + 0.16}]
    }

    # Risers
    set spans [dict create]
    set i 0
    foreach device $devices {
        lassign $device name w l left gate right rises
        foreach terminal $rises {
            if {$terminal eq "-"} continue
            set rx [riser_x $r $i $terminal]
            set ry [riser_y $r $i $terminal]
            set net [lindex [list $left $gate $right] [lsearch {L G R} [string index $terminal 0]]]
            if {[string index $terminal 0] eq "G"} {
                lassign $xs($r,$i) - - a c
                rect m1 [expr {min($rx - 0.16, $a)}] $pad_bottom($r,$i) [expr {max($rx + 0.16, $c)}] [expr {$pad_bottom($r,$i) + 0.32}]
                via1 $rx $ry
            } else {
                strip_via $rx $ry
            }
            vwire m2 $rx $ry $track_y($r,$net) 0.14
            via2 $rx $track_y($r,$net)
            dict lappend spans $net $rx
        }
        incr i
    }
    if {$r == $timer_row} {
        vwire m4 $mim_riser_x [expr {[lindex $mim_box 1] + 2.0}] $track_y($r,timer) 0.3
        via3 $mim_riser_x $track_y($r,timer)
        dict lappend spans timer $mim_riser_x
    }

    # The top row's tracks carry the top-edge ports towards the array
    if {$r == [llength $rows] - 1} {
        dict for {net from_right} $ports_top {dict lappend spans $net [expr {$edge_right - $from_right}]}
    }

    # Tracks, over the risers and on to the trunk or the edge
    dict for {net points} $spans {
        set ty $track_y($r,$net)
        if {[info exists trunk_x($net)]} {
            lappend points $trunk_x($net)
            via3 $trunk_x($net) $ty
            lappend trunk_ys($net) $ty
        }
        set a [expr {[tcl::mathfunc::min {*}$points] - 0.25}]
        set b [expr {[tcl::mathfunc::max {*}$points] + 0.25}]
        if {$net eq "iref"} {
            set a $edge_left
            label_port iref m3 $edge_left [expr {$ty - 0.15}] [expr {$edge_left + 0.5}] [expr {$ty + 0.15}]
        }
        hwire m3 $a $b $ty 0.5
    }
    incr r
}
set rows_top [expr {$y_rail - 0.25}]

# Timer capacitor, bottom plate to the vssa strap
box values 0 0 0 0
getcell wta_bias_mim child 0 0 parent [grid $mim_x]um [grid $mim_y]um
lassign $mim_box a b c d
rect m3 [expr {$x_vssa - 0.25}] $b [expr {$a + 0.1}] [expr {$b + 1.0}]
via2 $x_vssa [expr {$b + 0.5}]
via1 $x_vssa [expr {$b + 0.5}]

# N-WELL
# One well over the pfet rows, at least 1.3 um inside the ring
set p_rows [lsearch -all -not -index 0 $rows n]
set well_bottom [expr {$rail([lindex $p_rows 0]) - 0.25 - 0.4}]
set well_top [expr {$row_top([lindex $p_rows end]) + 0.2}]
rect nwell $well_left $well_bottom $well_right $well_top

# GUARD RING
set y_ring_bottom 0.0
set y_ring_top [expr {max($rows_top + 0.6, $well_top + 1.55)}]
set edge_top [expr {$y_ring_top + 0.375}]
foreach y [list $y_ring_top $y_ring_bottom] {
    tap psd [expr {$x_vssa - 0.25}] [expr {$x_ring_right + 0.25}] $y
}
foreach x [list $x_vssa $x_ring_right] {
    rect psd [expr {$x - 0.25}] [expr {$y_ring_bottom + 0.25}] [expr {$x + 0.25}] [expr {$y_ring_top - 0.25}]
    foreach layer {psc viali} {
        rect $layer [expr {$x - 0.085}] [expr {$y_ring_bottom + 0.35}] [expr {$x + 0.085}] [expr {$y_ring_top - 0.35}]
    }
    vwire li $x $y_ring_bottom $y_ring_top 0.17
    vwire m1 $x $y_ring_bottom $y_ring_top 0.4
}

# SUPPLY STRAPS
vwire m2 $x_vssa $y_ring_bottom $y_ring_top 0.6
for {set y [expr {$y_ring_bottom + 0.5}]} {$y < $y_ring_top - 0.4} {set y [expr {$y + 4.0}]} {
    via1 $x_vssa $y
}
vwire m2 $x_vdda [expr {$rail(0) - 0.5}] $rows_top 0.6
label_port vssa m2 [expr {$x_vssa - 0.3}] [expr {$y_ring_bottom + 0.5}] [expr {$x_vssa + 0.3}] [expr {$y_ring_bottom + 1.0}]
label_port vdda m2 [expr {$x_vdda - 0.3}] [expr {$rows_top - 0.5}] [expr {$x_vdda + 0.3}] $rows_top

# TRUNKS
dict for {net -} $trunks {
    set low [tcl::mathfunc::min {*}$trunk_ys($net)]
    set high [tcl::mathfunc::max {*}$trunk_ys($net)]
    set x $trunk_x($net)
    if {[dict exists $ports_top $net]} {
        set px [expr {$edge_right - [dict get $ports_top $net]}]
        via3 $px $high
        vwire m4 $px $high $edge_top 0.3
        label_port $net m4 [expr {$px - 0.15}] [expr {$edge_top - 0.5}] [expr {$px + 0.15}] $edge_top
    }
    if {$net in $ports_bottom} {
        set low $edge_bottom
        label_port $net m4 [expr {$x - 0.15}] $edge_bottom [expr {$x + 0.15}] [expr {$edge_bottom + 0.5}]
    }
    if {[dict exists $ports_right $net]} {
        set py [expr {$edge_bottom + [dict get $ports_right $net]}]
        set low [expr {min($low, $py - 0.25)}]
        set high [expr {max($high, $py + 0.25)}]
        via3 $x $py
        hwire m3 $x $edge_right $py 0.3
        label_port $net m3 [expr {$edge_right - 0.5}] [expr {$py - 0.15}] $edge_right [expr {$py + 0.15}]
    }
    vwire m4 $x $low $high 0.3
}

# OUTPUT
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "wta_bias: %.3f x %.3f um, from (%.3f, %.3f)" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}] [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
