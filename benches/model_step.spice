** tb_model_step: netlisted by xschem 3.4.7 with scripts/netlist.sh from xschem/tb_model_step.sch and design/params.tcl
.param design_digest=160770621735441
**.subckt tb_model_step
Ncol VDD 0 VRESET SEL0 VREF X Z column_tt
VVDD VDD 0 {vdd}
VVRESET VRESET 0 {vdd-vreset_drop}
VVREF VREF 0 {vdd-vcol_drop}
VSEL0 SEL0 0 0
VZ Z 0 {vz}
ISTEP 0 X pwl(0 0 2u 0 2.01u {istep})
CCOL X 0 {ccol} m=1
**** begin user architecture code

.param vdd=3.3 vcol_drop=0.3 vreset_drop=1.682
+ ibias=2.5e-07 vz=1.5 istep=0 ccol=1p
.options reltol=1e-5 abstol=1e-15


.include veriloga/column_tt.spice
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
.endc

**** end user architecture code
**.ends
.end
