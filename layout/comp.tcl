drc off
snap internal
file mkdir build/layout

source layout/lib.tcl

# the core's rows: the taps of a pair run on to the partner's rail where that lies
# farther out, and the first join is made once more after the others, so that both nets
# of a pair see the same taps, crossings and neighbours
set partner {DP DN DN DP LP LN LN LP INP INN INN INP}
set pairs [list partner $partner rejoin 1]

# input pair, halves of MINP (A) and MINN (B)
set dummy {nfet_01v8 2 0.5 VSS VSS VSS VSS}
set a {nfet_01v8 2 0.5 TAIL INP DP VSS}
set b {nfet_01v8 2 0.5 TAIL INN DN VSS}
set devices(comp_in) [list $dummy $a $b $b $a $dummy]
row comp_in $devices(comp_in) {{VSS DP DN . TAIL} {VSS INP INN .}} $pairs

# nmos latch pair
set dummy {nfet_01v8 0.5 0.15 VSS VSS VSS VSS}
set a {nfet_01v8 0.5 0.15 DP LN LP VSS}
set b {nfet_01v8 0.5 0.15 DN LP LN VSS}
set devices(comp_latn) [list $dummy $a $b $b $a $dummy]
row comp_latn $devices(comp_latn) {{VSS DP DN . LP LN .} {VSS LN LP .}} $pairs

# pmos latch pair
set dummy {pfet_01v8 0.5 0.15 VDD VDD VDD VDD}
set a {pfet_01v8 0.5 0.15 VDD LN LP VDD}
set b {pfet_01v8 0.5 0.15 VDD LP LN VDD}
set devices(comp_latp) [list $dummy $a $b $b $a $dummy]
row comp_latp $devices(comp_latp) {{VDD LP LN .} {VDD LN LP .}} $pairs

# resets of both pairs, in a row of their own so that the pair rows stay narrow
set devices(comp_rst) {
  {pfet_01v8 0.42 0.15 VDD rst DP VDD} {pfet_01v8 0.42 0.15 VDD rst LP VDD}
  {pfet_01v8 0.42 0.15 VDD rst LN VDD} {pfet_01v8 0.42 0.15 VDD rst DN VDD}
}
row comp_rst $devices(comp_rst) {{VDD LP LN . DP DN .} {rst}} $pairs

set core {comp_in comp_latn comp_latp comp_rst}

# one side of the output logic, drawn once and placed twice: buffer of its latch node L,
# set inverter and the nand of Q, Y being the other side's Q
row comp_sn {
  {nfet_01v8 0.42 0.15 BP L VSS VSS}
  {nfet_01v8 0.84 0.15 SB BP VSS VSS}
  {nfet_01v8 0.84 0.15 Q SB SQ VSS}
  {nfet_01v8 0.84 0.15 SQ Y VSS VSS}
} {{SB VSS BP Q SQ} {L SB Y BP}}
row comp_sp {
  {pfet_01v8 1 0.15 BP L VDD VDD}
  {pfet_01v8 0.84 0.15 SB BP VDD VDD}
  {pfet_01v8 0.84 0.15 Q SB VDD VDD}
  {pfet_01v8 0.84 0.15 Q Y VDD VDD}
} {{SB VDD BP Q} {L SB Y BP}}

# shared clock logic
set clkdevices {
  {pfet_01v8 0.84 0.15 rn_s CLK VDD VDD}
  {pfet_01v8 0.84 0.15 rst_n ck_d rn_s VDD}
  {pfet_01v8 0.42 0.15 ten_b CLK VDD VDD}
  {pfet_01v8 0.42 0.15 ten_b ck_d VDD VDD}
  {pfet_01v8 0.84 0.15 tail_en ten_b VDD VDD}
  {pfet_01v8 0.42 1 ck_b CLK VDD VDD}
  {pfet_01v8 0.42 1 ck_d ck_b VDD VDD}
  {pfet_01v8 0.84 0.15 rst rst_n VDD VDD}
  {nfet_01v8 0.42 0.15 rst rst_n VSS VSS}
  {nfet_01v8 0.42 1 ck_d ck_b VSS VSS}
  {nfet_01v8 0.42 1 ck_b CLK VSS VSS}
  {nfet_01v8 0.84 0.15 ten_b CLK tn_m VSS}
  {nfet_01v8 0.84 0.15 tn_m ck_d VSS VSS}
  {nfet_01v8 0.42 0.15 rst_n CLK VSS VSS}
  {nfet_01v8 0.42 0.15 rst_n ck_d VSS VSS}
  {nfet_01v8 0.42 0.15 tail_en ten_b VSS VSS}
  {nfet_01v8 0.5 1 TAIL tail_en VSS VSS}
}
row comp_clk $clkdevices {{rst_n ten_b ck_b VSS TAIL rn_s tn_m VDD ck_d tail_en rst} {ck_b ten_b rst_n CLK ck_d tail_en}}

# latch node capacitor
set mimsize 4.5
mimcell comp_mim $mimsize $mimsize

# the side cell: nmos row, pmos row above, spines east of both
load comp_side -silent
set yside(comp_sn) 0.0
set yside(comp_sp) [expr {$rail(comp_sn,top) + 1.5 - $rail(comp_sp,bottom)}]
set xend 0.0
foreach name {comp_sn comp_sp} {
  box values 0 0 0 0
  getcell $name child 0 0 parent 0 [u $yside($name)]
  set xend [expr {max($xend, $rail($name,width))}]
}
set k 0
foreach net {L Y Q BP SB VSS VDD} {
  set sx($net) [expr {$xend + 1.0 + $k}]
  set lo($net) 1e9
  set hi($net) -1e9
  incr k
}
foreach name {comp_sn comp_sp} {
  foreach net {L Y Q BP SB VSS VDD} {
    if {![info exists rail($name,$net)]} { continue }
    set y [expr {$yside($name) + $rail($name,$net)}]
    r metal3 [expr {$rail($name,width) - 0.8}] [expr {$y - 0.2}] [expr {$sx($net) + 0.2}] [expr {$y + 0.2}]
    via3 $sx($net) $y
    set lo($net) [expr {min($lo($net), $y)}]
    set hi($net) [expr {max($hi($net), $y)}]
  }
}
foreach net {L Y Q BP SB VSS VDD} {
  r metal4 [expr {$sx($net) - 0.2}] [expr {$lo($net) - 0.2}] [expr {$sx($net) + 0.2}] [expr {$hi($net) + 0.2}]
}
set sidebottom [expr {$rail(comp_sn,bottom)}]
set sidetop [expr {$yside(comp_sp) + $rail(comp_sp,top)}]
select top cell
lassign [box values] s1 s2 s3 s4
set sidex1 [expr {$s1 / 200.0}]
set sidex2 [expr {$s3 / 200.0}]

# the block
load comp -silent

# core rows, stacked and centred on x = 0
set y 0.0
set right 0.0
foreach name $core {
  if {$name ne "comp_in"} { set y [expr {$y + $rail($prev,top) + 1.5 - $rail($name,bottom)}] }
  set yrow($name) $y
  set xrow($name) [expr {-$rowspan($name) / 2.0}]
  box values 0 0 0 0
  getcell $name child 0 0 parent [u $xrow($name)] [u $y]
  set right [expr {max($right, $xrow($name) + $rail($name,width))}]
  set prev $name
}
set coretop [expr {$yrow(comp_rst) + $rail(comp_rst,top)}]

# spine slots either side of the core: the pairs at mirror positions
set slots {{DP DN} {LN LP} {INN INP} {TAIL TAIL} {VSS VSS} {VDD VDD}}
set k 0
foreach slot $slots {
  lassign $slot west east
  set xs [expr {$right + 0.5 + $k}]
  set spine(west,$west) [expr {-$xs}]
  set spine(east,$east) $xs
  incr k
}
proc at {net} {
  global spine
  if {[info exists spine(east,$net)]} { return $spine(east,$net) }
  return $spine(west,$net)
}

# rails of the pairs run the same length, out to the farther spine of the pair
foreach name $core {
  foreach key [array names track $name,*] {
    lassign [split $key ,] row net side
    set y [expr {$yrow($name) + $track($key)}]
    set ys($name,$net,$side) $y
    if {![dict exists $partner $net]} { continue }
    if {$side eq "t" && $net in {LP LN}} {
      # latch gate rails end at their join columns
      r metal3 [expr {$xrow($name) - 0.3}] [expr {$y - 0.2}] [expr {$xrow($name) + $rail($name,width) - 0.5}] [expr {$y + 0.2}]
    } else {
      set reach [expr {max(abs([at $net]), abs([at [dict get $partner $net]])) + 0.2}]
      r metal3 [expr {-$reach}] [expr {$y - 0.2}] $reach [expr {$y + 0.2}]
    }
  }
}

# other core rails out to their spines, both ways so that they pass each pair alike,
# and shields on the free tracks
foreach {name net side} {comp_in TAIL b comp_in VSS b comp_in VSS t
                         comp_latn VSS b comp_latn VSS t comp_latp VDD b comp_latp VDD t comp_rst VDD b} {
  set y $ys($name,$net,$side)
  set x [expr {abs([at $net])}]
  r metal3 [expr {-$x}] [expr {$y - 0.2}] $x [expr {$y + 0.2}]
  foreach xv [list $x [expr {-$x}]] {
    via3 $xv $y
    lappend spans($net,$xv) $y
  }
}
foreach name $core {
  set net [expr {$name in {comp_latp comp_rst} ? "VDD" : "VSS"}]
  set x [expr {abs([at $net])}]
  foreach yr $spare($name) {
    set y [expr {$yrow($name) + $yr}]
    r metal3 [expr {-$x}] [expr {$y - 0.2}] $x [expr {$y + 0.2}]
    foreach xv [list $x [expr {-$x}]] {
      via3 $xv $y
      lappend spans($net,$xv) $y
    }
  }
}
foreach {name net side} {comp_in DP b comp_latn DP b comp_rst DP b comp_in DN b comp_latn DN b comp_rst DN b
                         comp_latn LP b comp_latp LP b comp_rst LP b comp_latn LN b comp_latp LN b comp_rst LN b
                         comp_in INP t comp_in INN t} {
  set x [at $net]
  via3 $x $ys($name,$net,$side)
  lappend spans($net,$x) $ys($name,$net,$side)
}

# side cells, one each side, their L spines at mirror positions
set xeast [expr {$right + 0.5 + 6.0 - $sidex1}]
set xwest [expr {-$xeast - 2.0 * $sx(L)}]
set ybase [expr {$rail(comp_in,bottom) - $sidebottom}]
foreach x [list $xeast $xwest] {
  box values 0 0 0 0
  getcell comp_side child 0 0 parent [u $x] [u $ybase]
}
set top [expr {max($coretop, $ybase + $sidetop)}]
set low [expr {min($rail(comp_in,bottom), $ybase + $sidebottom)}]

# clock row above, centred
set yclk [expr {$top + 2.5 - $rail(comp_clk,bottom)}]
set xclk [expr {-$rail(comp_clk,width) / 2.0}]
box values 0 0 0 0
getcell comp_clk child 0 0 parent [u $xclk] [u $yclk]
set clkright [expr {$xclk + $rail(comp_clk,width) - 0.5}]
foreach net {TAIL rst CLK VDD VSS} { set yc($net) [expr {$yclk + $rail(comp_clk,$net)}] }
foreach x [list [at TAIL] [expr {-[at TAIL]}]] {
  via3 $x $yc(TAIL)
  lappend spans(TAIL,$x) $yc(TAIL)
}
r metal3 [expr {min(-[at TAIL], $xclk) - 0.2}] [expr {$yc(TAIL) - 0.2}] [expr {max([at TAIL], $clkright) + 0.2}] [expr {$yc(TAIL) + 0.2}]

# rst comes down the centre line onto the resets, above the core
r metal3 -0.5 [expr {$yc(rst) - 0.2}] 0.5 [expr {$yc(rst) + 0.2}]
drop 0.0 $ys(comp_rst,rst,t) $yc(rst)

# channel under the rows: Q and QB cross to the other side's nand, the outputs and,
# past a VSS shield, the inputs run to the edges, LP and LN reach the buffers
set y [expr {$low - 1.0}]
foreach name {qbx qx out shield in l} {
  set yt($name) $y
  set y [expr {$y - 1.0}]
}

# LP and LN from their spines to the buffers
foreach {net x} [list LP $xeast LN $xwest] {
  set xs [at $net]
  set xl [expr {$x + $sx(L)}]
  r metal3 [expr {min($xs, $xl) - 0.2}] [expr {$yt(l) - 0.2}] [expr {max($xs, $xl) + 0.2}] [expr {$yt(l) + 0.2}]
  via3 $xs $yt(l)
  via3 $xl $yt(l)
  lappend spans($net,$xs) $yt(l)
  r metal4 [expr {$xl - 0.2}] [expr {$yt(l) - 0.2}] [expr {$xl + 0.2}] [expr {$ybase + $lo(L)}]
}

# Q from the east side, QB from the west side, each to the other side's Y
foreach {from to name} [list $xeast $xwest qx $xwest $xeast qbx] {
  set xq [expr {$from + $sx(Q)}]
  set xy [expr {$to + $sx(Y)}]
  r metal3 [expr {min($xq, $xy) - 0.2}] [expr {$yt($name) - 0.2}] [expr {max($xq, $xy) + 0.2}] [expr {$yt($name) + 0.2}]
  via3 $xq $yt($name)
  via3 $xy $yt($name)
  r metal4 [expr {$xy - 0.2}] [expr {$yt($name) - 0.2}] [expr {$xy + 0.2}] [expr {$ybase + $lo(Y)}]
}
foreach x [list $xeast $xwest] {
  set xq [expr {$x + $sx(Q)}]
  via3 $xq $yt(out)
  r metal4 [expr {$xq - 0.2}] [expr {$yt(out) - 0.2}] [expr {$xq + 0.2}] [expr {$ybase + $lo(Q)}]
}

# INP and INN down to their runs
foreach net {INP INN} {
  set x [at $net]
  via3 $x $yt(in)
  lappend spans($net,$x) $yt(in)
}

# edges: east as far as the east side reaches, west 1 um farther, so that the
# level above can drop INN's net just outside the west edge
set xedge [expr {max($xeast + $sidex2, -($xwest + $sidex1), $clkright) + 0.5}]
set xedgewest [expr {-$xedge - 1.0}]
set xedgewest [expr {min($xedgewest, $xclk - 0.5, $xwest + $sx(L) - 1.0 - $mimsize / 2.0 - 1.5)}]
set xedge [expr {-$xedgewest - 1.0}]

# supply rails along the top
set yvdd [expr {$yclk + $rail(comp_clk,top) + 1.5}]
set yvsstop [expr {$yvdd + 2.5}]
foreach y [list $yvdd $yvsstop] {
  r metal3 $xedgewest [expr {$y - 1.0}] $xedge [expr {$y + 1.0}]
}
r metal3 $xedgewest [expr {$yt(shield) - 0.2}] $xedge [expr {$yt(shield) + 0.2}]
foreach x [list [at VSS] [expr {-[at VSS]}]] {
  foreach y [list $yt(shield) $yvsstop] { via3 $x $y }
  lappend spans(VSS,$x) $yt(shield) $yvsstop
}
foreach x [list [at VDD] [expr {-[at VDD]}]] {
  via3 $x $yvdd
  lappend spans(VDD,$x) $yvdd
}
foreach x [list $xeast $xwest] {
  set xv [expr {$x + $sx(VDD)}]
  drop $xv [expr {$ybase + $hi(VDD)}] $yvdd
  set xv [expr {$x + $sx(VSS)}]
  drop $xv [expr {$ybase + $hi(VSS)}] $yvsstop
}
foreach net {VSS VDD} {
  set x [at $net]
  r metal3 [expr {-$x - 0.2}] [expr {$yc($net) - 0.2}] [expr {$x + 0.2}] [expr {$yc($net) + 0.2}]
  foreach xv [list $x [expr {-$x}]] {
    via3 $xv $yc($net)
    lappend spans($net,$xv) $yc($net)
  }
}

# latch capacitors above the side cells, each on top of its side's L spine so that
# both sit alike, their bottom plates rising to VSS
set ymim [expr {$ybase + $sidetop + 2.0 + $mimsize / 2.0 + 0.2}]
foreach x [list $xeast $xwest] {
  set xl [expr {$x + $sx(L)}]
  box values 0 0 0 0
  getcell comp_mim child 0 0 parent [u [expr {$xl - 1.0}]] [u $ymim]
  r metal4 [expr {$xl - 0.2}] [expr {$ybase + $hi(L)}] [expr {$xl + 0.2}] $ymim
  set xbot [expr {$xl - 1.0 + $mimsize / 2.0 + 0.67}]
  r metal4 [expr {$xbot - 0.24}] $ymim [expr {$xbot + 0.24}] $yvsstop
  via3 $xbot $yvsstop
}

# core spines; each pair spans the union of its two nets
foreach key [array names spans] {
  lassign [split $key ,] net x
  set lo2 [tcl::mathfunc::min {*}$spans($key)]
  set hi2 [tcl::mathfunc::max {*}$spans($key)]
  if {[dict exists $partner $net]} {
    set other [dict get $partner $net]
    set xo [at $other]
    set lo2 [expr {min($lo2, [tcl::mathfunc::min {*}$spans($other,$xo)])}]
    set hi2 [expr {max($hi2, [tcl::mathfunc::max {*}$spans($other,$xo)])}]
  }
  r metal4 [expr {$x - 0.2}] [expr {$lo2 - 0.2}] [expr {$x + 0.2}] [expr {$hi2 + 0.2}]
}

# ports: INP and Q on the east edge, INN and QB at mirror positions on the west side and
# wired on to the west edge; CLK, VDD and VSS on the east edge, which faces the level
# above's wiring
r metal3 [at INP] [expr {$yt(in) - 0.2}] $xedge [expr {$yt(in) + 0.2}]
r metal3 $xedgewest [expr {$yt(in) - 0.2}] [at INN] [expr {$yt(in) + 0.2}]
r metal3 [expr {$xeast + $sx(Q)}] [expr {$yt(out) - 0.2}] $xedge [expr {$yt(out) + 0.2}]
r metal3 $xedgewest [expr {$yt(out) - 0.2}] [expr {$xwest + $sx(Q)}] [expr {$yt(out) + 0.2}]
r metal3 [expr {$clkright - 1.0}] [expr {$yc(CLK) - 0.2}] $xedge [expr {$yc(CLK) + 0.2}]
pin INP [expr {$xedge - 0.2}] $yt(in)
pin INN [expr {-$xedge + 0.2}] $yt(in)
pin Q [expr {$xedge - 0.2}] $yt(out)
pin QB [expr {-$xedge + 0.2}] $yt(out)
pin CLK [expr {$xedge - 0.2}] $yc(CLK)
pin VSS [expr {$xedge - 0.2}] $yvsstop
pin VDD [expr {$xedge - 0.2}] $yvdd

select top cell
puts "comp size: [box size]"
puts "comp box: [box values]"
gds write build/layout/comp.gds
quit -noprompt
