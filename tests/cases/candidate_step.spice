* candidate check: ccol and the MIM capacitor parameters as the step run sees them
* overshoot_pct carries ccol in pF, so the check reads it as the stability row
.param ccol=10f
VPROBE PROBE 0 1
RCA PROBE 0 {sw_cap_mim_ca * 1e15}
CCOL PROBE 0 {ccol}

.control
set num_threads=1
op
let overshoot_pct = @ccol[capacitance] * 1e12
let mim_ca_ff_um2 = @rca[resistance]
echo overshoot_pct = $&overshoot_pct
echo mim_ca_ff_um2 = $&mim_ca_ff_um2
.endc
.end
