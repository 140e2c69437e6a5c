# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl
drc off
snap internal
file mkdir build/layout

source layout/lib.tcl

# mirror fingers of 2/4 in one row, drains on the left: each output's two fingers sit
# mirrored about the middle of the ten diode fingers, so a linear gradient moves both
# outputs alike, and a shorted dummy closes each end
set unit {
  d {nfet_01v8 2 4 VSS VSS VSS VSS}
  D {nfet_01v8 2 4 IBIAS IBIAS VSS VSS}
  A {nfet_01v8 2 4 IB1 IBIAS VSS VSS}
  B {nfet_01v8 2 4 IB2 IBIAS VSS VSS}
  p {nfet_01v8 0.42 1 IBIAS PD VSS VSS}
}
set devices {}
foreach c [split dDDADBDDDDBDADDdp ""] { lappend devices [dict get $unit $c] }
row bias_row $devices {{IB1 IB2 IBIAS VSS} {PD IBIAS VSS}}

load bias -silent
box values 0 0 0 0
getcell bias_row child 0 0 parent 0 0
set width $rail(bias_row,width)

# supply rails on wide metal3 below and above the row, VSS tied to its row rail
set yvss [expr {$rail(bias_row,bottom) - 1.5}]
set yvdd [expr {$rail(bias_row,top) + 1.5}]
r metal3 -0.3 [expr {$yvss - 1.0}] $width [expr {$yvss + 1.0}]
r metal3 -0.3 [expr {$yvdd - 1.0}] $width [expr {$yvdd + 1.0}]
foreach x [list 0.5 [expr {$width - 1.0}]] { drop $x $yvss $rail(bias_row,VSS) }

# ports at the left edge
foreach net {IBIAS IB1 IB2 PD} {
  r metal3 -0.3 [expr {$rail(bias_row,$net) - 0.2}] $width [expr {$rail(bias_row,$net) + 0.2}]
  pin $net -0.2 $rail(bias_row,$net)
}
pin VSS -0.2 $yvss
pin VDD -0.2 $yvdd

select top cell
puts "bias size: [box size]"
gds write build/layout/bias.gds
quit -noprompt
