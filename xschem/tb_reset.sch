v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Reset testbench} 20 -1000 0 0 0.5 0.5 {}
T {Every row is reset for 2 us and released, and Vpix is read 1 us later.
Cpix is read through VRESET, from a 50 mV step applied once with every
RST low and once with row 0 reset. The difference of the two charges,
each less the standing current, belongs to the 4 pixels of row 0.
The channel of MR adds under 1 fF to each.} 20 -950 0 0 0.3 0.3 {}
N 1000 -560 1000 -520 {lab=VDD}
N 1000 -320 1000 -280 {lab=0}
C {pixel_tile.sym} 1000 -420 0 0 {name=xdut}
C {devices/lab_pin.sym} 1000 -560 0 0 {name=l1 lab=VDD}
C {devices/gnd.sym} 1000 -280 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 900 -460 0 0 {name=l3 lab=VRESET}
C {devices/lab_pin.sym} 900 -420 0 0 {name=l4 lab=RST0,RSTN,RSTN,RSTN}
C {devices/lab_pin.sym} 900 -380 0 0 {name=l5 lab=SELB,SELB,SELB,SELB}
C {devices/lab_pin.sym} 1100 -420 0 1 {name=l6 lab=COL,COL,COL,COL}
C {devices/vsource.sym} 100 -760 0 0 {name=VVDD value="\{vdd\}"}
C {devices/lab_pin.sym} 100 -790 0 0 {name=l7 lab=VDD}
C {devices/gnd.sym} 100 -730 0 0 {name=l8 lab=0}
C {devices/vsource.sym} 100 -620 0 0 {name=VVRESET
value="pwl(0 0 1u 0 1.005u \{vdd-vreset_drop\}
+ 3.2u \{vdd-vreset_drop\} 3.21u \{vdd-vreset_drop+dv\} 4.2u \{vdd-vreset_drop+dv\} 4.21u \{vdd-vreset_drop\}
+ 5.1u \{vdd-vreset_drop\} 5.11u \{vdd-vreset_drop+dv\})"}
C {devices/lab_pin.sym} 100 -650 0 0 {name=l9 lab=VRESET}
C {devices/gnd.sym} 100 -590 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 100 -480 0 0 {name=VRST0
value="pwl(0 \{vdd\} 2u \{vdd\} 2.005u 0
+ 4.25u 0 4.255u \{vdd\})"}
C {devices/lab_pin.sym} 100 -510 0 0 {name=l11 lab=RST0}
C {devices/gnd.sym} 100 -450 0 0 {name=l12 lab=0}
C {devices/vsource.sym} 100 -340 0 0 {name=VRSTN
value="pwl(0 \{vdd\} 2u \{vdd\} 2.005u 0)"}
C {devices/lab_pin.sym} 100 -370 0 0 {name=l13 lab=RSTN}
C {devices/gnd.sym} 100 -310 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 100 -200 0 0 {name=VSELB value="\{vdd\}"}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l15 lab=SELB}
C {devices/gnd.sym} 100 -170 0 0 {name=l16 lab=0}
C {devices/vsource.sym} 1300 -420 0 0 {name=VCOL value="\{vdd-vcol_drop\}"}
C {devices/lab_pin.sym} 1300 -450 0 0 {name=l17 lab=COL}
C {devices/gnd.sym} 1300 -390 0 0 {name=l18 lab=0}
C {devices/code_shown.sym} 20 60 0 0 {name=PARAMS only_toplevel=true
value="tcleval(.param vdd=$vdd vcol_drop=[format %.6g [expr $vdd - $vcol]] vreset_drop=[format %.6g [expr $vdd - $vreset]] dv=0.05)"}
C {devices/code_shown.sym} 620 60 0 0 {name=CONTROL only_toplevel=true value=".control
set num_threads=1
tran 1n 6.1u 0 2n

* Every pixel starts at 0 V (VRESET low under reset) and gets 1 us at the
* reset level before RST falls, so the reset from full scale is part of range_v.

* sample Vpix of the corner pixels 1 us after release
meas tran vpix_r0c0 find v(xdut.xr0c0.PIX) at=3.005u
meas tran vpix_r0c3 find v(xdut.xr0c3.PIX) at=3.005u
meas tran vpix_r3c0 find v(xdut.xr3c0.PIX) at=3.005u
meas tran vpix_r3c3 find v(xdut.xr3c3.PIX) at=3.005u

* step VRESET with every RST low
meas tran i_off avg i(vvreset) from=3.1u to=3.19u
meas tran q_off integ i(vvreset) from=3.15u to=4.15u
meas tran dv_off pp v(vreset) from=3.15u to=4.15u

* step VRESET with row 0 reset
meas tran i_on avg i(vvreset) from=5.0u to=5.09u
meas tran q_on integ i(vvreset) from=5.05u to=6.05u
meas tran dv_on pp v(vreset) from=5.05u to=6.05u

* print only what was measured
if length(vpix_r0c0) > 0
  echo range_v = $&vpix_r0c0
end
if length(vpix_r0c3) > 0
  echo range_v = $&vpix_r0c3
end
if length(vpix_r3c0) > 0
  echo range_v = $&vpix_r3c0
end
if length(vpix_r3c3) > 0
  echo range_v = $&vpix_r3c3
end

* take Cpix from the two charges, each less its standing current over the 1 us window.
* The source current is negative while it charges the tile.
if length(i_off) > 0 & length(q_off) > 0 & length(dv_off) > 0 & length(i_on) > 0 & length(q_on) > 0 & length(dv_on) > 0
  let c_off = (i_off * 1u - q_off) / dv_off
  let c_on = (i_on * 1u - q_on) / dv_on
  let cpix_ff = (c_on - c_off) / 4 * 1e15
  echo cpix_ff = $&cpix_ff
end
.endc"}
