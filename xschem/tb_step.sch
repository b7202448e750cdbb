v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Conveyor step testbench} 20 -1000 0 0 0.5 0.5 {}
T {RST is high at the reset level and row 0 is selected, so pixel r0c0 drives
COL[0] at the least pixel current. ISTEP adds 5 % of that current into X at
2 us, with CCOL on the column line, and the overshoot is taken against the
step of the Z current.} 20 -950 0 0 0.3 0.3 {}
C {pixel_tile.sym} 800 -420 0 0 {name=xtile}
C {devices/lab_pin.sym} 800 -520 0 0 {name=l1 lab=VDD}
C {devices/gnd.sym} 800 -320 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 700 -460 0 0 {name=l3 lab=VRESET}
C {devices/lab_pin.sym} 700 -420 0 0 {name=l4 lab=RST,RST,RST,RST}
C {devices/lab_pin.sym} 700 -380 0 0 {name=l5 lab=SEL0,SELBN,SELBN,SELBN}
N 900 -420 960 -420 {lab=COL0,VREF,VREF,VREF}
C {devices/lab_pin.sym} 960 -420 0 1 {name=l6 lab=COL0,VREF,VREF,VREF}
C {devices/vsource.sym} 1240 -300 3 0 {name=VIPIX value=0}
N 1180 -300 1210 -300 {lab=COL0}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l7 lab=COL0}
N 1270 -300 1340 -300 {lab=X}
C {devices/lab_wire.sym} 1305 -300 0 0 {name=l8 lab=X}
N 1340 -300 1340 -400 {lab=X}
N 1340 -400 1400 -400 {lab=X}
C {conveyor.sym} 1500 -420 0 0 {name=xcv}
C {devices/lab_pin.sym} 1500 -500 0 0 {name=l9 lab=CVDD}
C {devices/gnd.sym} 1500 -340 0 0 {name=l10 lab=0}
C {devices/lab_pin.sym} 1400 -440 0 0 {name=l11 lab=IBIAS}
C {devices/lab_pin.sym} 1400 -420 0 0 {name=l12 lab=VREF}
C {devices/lab_pin.sym} 1600 -420 0 1 {name=l13 lab=Z}
C {devices/vsource.sym} 100 -760 0 0 {name=VVDD value="\{vdd\}"}
C {devices/lab_pin.sym} 100 -790 0 0 {name=l15 lab=VDD}
C {devices/gnd.sym} 100 -730 0 0 {name=l16 lab=0}
C {devices/vsource.sym} 250 -760 0 0 {name=VCVDD value="\{vdd\}"}
C {devices/lab_pin.sym} 250 -790 0 0 {name=l17 lab=CVDD}
C {devices/gnd.sym} 250 -730 0 0 {name=l18 lab=0}
C {devices/vsource.sym} 100 -620 0 0 {name=VVRESET value="\{vdd-vreset_drop\}"}
C {devices/lab_pin.sym} 100 -650 0 0 {name=l19 lab=VRESET}
C {devices/gnd.sym} 100 -590 0 0 {name=l20 lab=0}
C {devices/vsource.sym} 250 -620 0 0 {name=VVREF value="\{vdd-vcol_drop\}"}
C {devices/lab_pin.sym} 250 -650 0 0 {name=l21 lab=VREF}
C {devices/gnd.sym} 250 -590 0 0 {name=l22 lab=0}
C {devices/vsource.sym} 100 -480 0 0 {name=VRST value="\{vdd\}"}
C {devices/lab_pin.sym} 100 -510 0 0 {name=l23 lab=RST}
C {devices/gnd.sym} 100 -450 0 0 {name=l24 lab=0}
C {devices/vsource.sym} 250 -480 0 0 {name=VSEL0 value="0"}
C {devices/lab_pin.sym} 250 -510 0 0 {name=l25 lab=SEL0}
C {devices/gnd.sym} 250 -450 0 0 {name=l26 lab=0}
C {devices/vsource.sym} 400 -480 0 0 {name=VSELBN value="\{vdd\}"}
C {devices/lab_pin.sym} 400 -510 0 0 {name=l27 lab=SELBN}
C {devices/gnd.sym} 400 -450 0 0 {name=l28 lab=0}
C {devices/vsource.sym} 100 -340 0 0 {name=VIBIAS value="\{vdd\}"}
C {devices/lab_pin.sym} 100 -370 0 0 {name=l29 lab=IBSUP}
C {devices/gnd.sym} 100 -310 0 0 {name=l30 lab=0}
C {devices/isource.sym} 250 -340 0 0 {name=IIBIAS value="\{ibias\}"}
C {devices/lab_pin.sym} 250 -370 0 0 {name=l31 lab=IBSUP}
C {devices/lab_pin.sym} 250 -310 0 0 {name=l32 lab=IBIAS}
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
C {devices/code_shown.sym} 820 60 0 0 {name=CONTROL only_toplevel=true value=".control
set num_threads=1

* take the least pixel current, r0c0 at the reset level
op
let i_selected = i(vz)
let high = v(selbn)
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

* keep the Z current for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata step.txt i(vz)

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
