* Conveyor step with an ideal pixel current at the review's least current
.include netlist/conveyor.spice
.options reltol=1e-6 abstol=1e-15
.param ccol=1p ipix=0.14u
vdd vdd 0 {vdd}
vref vref 0 {vcol}
ib vdd ibias {cv_ibias * 1u}
vz z 0 1.5
xcv vdd 0 ibias vref x z conveyor
ipix 0 x pwl(0 {ipix} 2u {ipix} 2.01u {ipix * 1.05})
ccol x 0 {ccol}
.control
set num_threads=1

* step 5 % of the least pixel current with 1 pF, then 10 fF on X
foreach load 1p 10f
  alterparam ccol = $load
  reset
  tran 2n 8u
  meas tran before avg i(vz) from=1.5u to=2u
  meas tran after avg i(vz) from=7.5u to=8u
  meas tran peak max i(vz) from=2u to=8u
  let overshoot_pct = (peak - after) / (after - before) * 100
  echo ccol = $load overshoot_pct = $&overshoot_pct
end
.endc
.end
