v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Column model step testbench} 20 -1000 0 0 0.5 0.5 {}
T {The compiled column model stands in for the tile and the conveyor: Vpix sits
at the reset level with SELB low, and 5 % of the least pixel current steps
into X with ccol on it, as in the step testbench. build/veriloga/column.osdi
comes from make veriloga.} 20 -950 0 0 0.3 0.3 {}
N 1340 -300 1340 -400 {lab=X}
N 1340 -400 1400 -400 {lab=X}
C {column_model.sym} 1500 -420 0 0 {name=Ncol model=column_tt}
C {devices/lab_pin.sym} 1500 -520 0 0 {name=l9 lab=VDD}
C {devices/gnd.sym} 1500 -320 0 0 {name=l10 lab=0}
C {devices/lab_pin.sym} 1400 -460 0 0 {name=l3 lab=VRESET}
C {devices/lab_pin.sym} 1400 -440 0 0 {name=l5 lab=SEL0}
C {devices/lab_pin.sym} 1400 -420 0 0 {name=l12 lab=VREF}
C {devices/lab_pin.sym} 1340 -300 0 0 {name=l8b lab=X}
C {devices/lab_pin.sym} 1600 -420 0 1 {name=l13 lab=Z}
C {devices/vsource.sym} 100 -760 0 0 {name=VVDD value="\{vdd\}"}
C {devices/lab_pin.sym} 100 -790 0 0 {name=l15 lab=VDD}
C {devices/gnd.sym} 100 -730 0 0 {name=l16 lab=0}
C {devices/vsource.sym} 100 -620 0 0 {name=VVRESET value="\{vdd-vreset_drop\}"}
C {devices/lab_pin.sym} 100 -650 0 0 {name=l19 lab=VRESET}
C {devices/gnd.sym} 100 -590 0 0 {name=l20 lab=0}
C {devices/vsource.sym} 250 -620 0 0 {name=VVREF value="\{vdd-vcol_drop\}"}
C {devices/lab_pin.sym} 250 -650 0 0 {name=l21 lab=VREF}
C {devices/gnd.sym} 250 -590 0 0 {name=l22 lab=0}
C {devices/vsource.sym} 250 -480 0 0 {name=VSEL0 value="0"}
C {devices/lab_pin.sym} 250 -510 0 0 {name=l25 lab=SEL0}
C {devices/gnd.sym} 250 -450 0 0 {name=l26 lab=0}
C {devices/vsource.sym} 100 -200 0 0 {name=VZ value="\{vz\}"}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l33 lab=Z}
C {devices/gnd.sym} 100 -170 0 0 {name=l34 lab=0}
C {devices/isource.sym} 1340 -200 2 0 {name=ISTEP value="pwl(0 0 2u 0 2.01u \{istep\})"}
N 1340 -230 1340 -300 {lab=X}
C {devices/gnd.sym} 1340 -170 0 0 {name=l14 lab=0}
C {devices/capa.sym} 1200 -200 0 0 {name=CCOL value="\{ccol\}"}
N 1200 -230 1200 -250 {lab=X}
N 1200 -250 1340 -250 {lab=X}
C {devices/gnd.sym} 1200 -170 0 0 {name=l42 lab=0}
C {devices/code_shown.sym} 20 60 0 0 {name=PARAMS only_toplevel=true
value="tcleval(.param vdd=$vdd vcol_drop=[format %.6g [expr $vdd - $vcol]] vreset_drop=[format %.6g [expr $vdd - $vreset]]
+ ibias=[format %.6g [expr $cv_ibias * 1e-6]] vz=1.5 istep=0 ccol=1p
.options reltol=1e-5 abstol=1e-15)"}
C {devices/code_shown.sym} 820 60 0 0 {name=CONTROL only_toplevel=true value=".include veriloga/column_tt.spice
.control
pre_osdi build/veriloga/column.osdi
set num_threads=1

* take the least pixel current, r0c0 at the reset level
op
let i_selected = i(vz)
let high = v(vdd)
set high_value = $&high
alter vsel0 dc = $high_value
op
let amplitude = 0.05 * (op1.i_selected - i(vz))
set amplitude_value = $&amplitude

* step 5 % of it into X
alterparam istep = $amplitude_value
reset
tran 5n 10u
meas tran before avg i(vz) from=1.5u to=2u
meas tran after avg i(vz) from=9.5u to=10u
meas tran peak max i(vz) from=2u to=10u

* print only a rising step
if length(before) > 0 & length(after) > 0 & length(peak) > 0
  if after > before
    let overshoot_pct = (peak - after) / (after - before) * 100
    let step_na = (after - before) * 1e9
    echo overshoot_pct = $&overshoot_pct
    echo step_na = $&step_na
    let z_final_ua = after * 1e6
    echo z_final_ua = $&z_final_ua
  end
end
.endc"}
