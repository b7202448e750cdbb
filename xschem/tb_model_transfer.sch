v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Column model transfer testbench} 20 -1000 0 0 0.5 0.5 {}
T {The compiled column model stands in for the tile and the conveyor: VPIX is
swept from the reset level to 0 V twice, first with SELB low and then high,
and the difference of the two Z currents is the pixel current, as in the
transfer testbench. build/veriloga/column.osdi comes from make veriloga.} 20 -950 0 0 0.3 0.3 {}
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
C {devices/code_shown.sym} 20 60 0 0 {name=PARAMS only_toplevel=true
value="tcleval(.param vdd=$vdd vcol_drop=[format %.6g [expr $vdd - $vcol]] vreset_drop=[format %.6g [expr $vdd - $vreset]]
+ ibias=[format %.6g [expr $cv_ibias * 1e-6]] vz=1.5)"}
C {devices/code_shown.sym} 820 60 0 0 {name=CONTROL only_toplevel=true value=".include veriloga/column_tt.spice
.control
pre_osdi build/veriloga/column.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* sweep Vpix from the reset level to 0 V with row 0 selected
op
let top = v(vreset)
let high = v(vdd)
let step = -top / 180
let stop = step / 2
set top_value = $&top
set high_value = $&high
set step_value = $&step
set stop_value = $&stop

* Stop half a step below 0 V, because ngspice drops the last point of a sweep
* that rounding carries past its stop.
dc vvreset $top_value $stop_value $step_value
let i_selected = i(vz)

* sweep again with every SELB high
alter vsel0 dc = $high_value
dc vvreset $top_value $stop_value $step_value
let ipix = dc1.i_selected - i(vz)
let vpix = v(vreset)
wrdata transfer.txt vpix ipix
.endc"}
