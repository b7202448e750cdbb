** tb_model_transfer: netlisted by xschem 3.4.7 with scripts/netlist.sh from xschem/tb_model_transfer.sch and design/params.tcl
.param design_digest=160770621735441
**.subckt tb_model_transfer
Ncol VDD 0 VRESET SEL0 VREF X Z column_tt
VVDD VDD 0 {vdd}
VVRESET VRESET 0 {vdd-vreset_drop}
VVREF VREF 0 {vdd-vcol_drop}
VSEL0 SEL0 0 0
VZ Z 0 {vz}
**** begin user architecture code

.param vdd=3.3 vcol_drop=0.3 vreset_drop=1.682
+ ibias=2.5e-07 vz=1.5


.include veriloga/column_tt.spice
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
.endc

**** end user architecture code
**.ends
.end
