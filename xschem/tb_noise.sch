v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Temporal noise and dynamic range testbench} 20 -1000 0 0 0.5 0.5 {}
T {Row 0 is selected through the conveyor with CCOL on the column line. HNZ
reads the Z current as a voltage for .noise, which is integrated from 10 Hz
to 10 MHz and referred to PIX by G_pix from two operating points 10 mV apart.
At full scale RST0 and VRESET are both low, so MR is off and PIX sits at 0 V.
The dark transient resets every pixel to 0 V, releases rows 1 to 3 there and
row 0 at the reset level, steps VRESET by dv with row 0 held and again with
every row released for Cpix, and reads both slopes over 1 ms.} 20 -950 0 0 0.3 0.3 {}
C {pixel_tile.sym} 800 -420 0 0 {name=xtile}
C {devices/lab_pin.sym} 800 -520 0 0 {name=l1 lab=VDD}
C {devices/gnd.sym} 800 -320 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 700 -460 0 0 {name=l3 lab=VRESET}
C {devices/lab_pin.sym} 700 -420 0 0 {name=l4 lab=RST0,RSTN,RSTN,RSTN}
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
C {devices/capa.sym} 1340 -200 0 0 {name=CCOL value="\{ccol\}"}
N 1340 -230 1340 -300 {lab=X}
C {devices/gnd.sym} 1340 -170 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 100 -760 0 0 {name=VVDD value="\{vdd\}"}
C {devices/lab_pin.sym} 100 -790 0 0 {name=l15 lab=VDD}
C {devices/gnd.sym} 100 -730 0 0 {name=l16 lab=0}
C {devices/vsource.sym} 250 -760 0 0 {name=VCVDD value="\{vdd\}"}
C {devices/lab_pin.sym} 250 -790 0 0 {name=l17 lab=CVDD}
C {devices/gnd.sym} 250 -730 0 0 {name=l18 lab=0}
C {devices/vsource.sym} 100 -620 0 0 {name=VVRESET value="dc \{vdd-vreset_drop\} pwl(0 0 1.5u 0 1.51u \{vdd-vreset_drop\} 2.5u \{vdd-vreset_drop\} 2.51u \{vdd-vreset_drop+dv\} 3.5u \{vdd-vreset_drop+dv\} 3.51u \{vdd-vreset_drop\} 5.5u \{vdd-vreset_drop\} 5.51u \{vdd-vreset_drop+dv\} 6.5u \{vdd-vreset_drop+dv\} 6.51u \{vdd-vreset_drop\})"}
C {devices/lab_pin.sym} 100 -650 0 0 {name=l19 lab=VRESET}
C {devices/gnd.sym} 100 -590 0 0 {name=l20 lab=0}
C {devices/vsource.sym} 250 -620 0 0 {name=VVREF value="dc \{vdd-vcol_drop\} ac 1"}
C {devices/lab_pin.sym} 250 -650 0 0 {name=l21 lab=VREF}
C {devices/gnd.sym} 250 -590 0 0 {name=l22 lab=0}
C {devices/vsource.sym} 100 -480 0 0 {name=VRST0 value="dc \{vdd\} pwl(0 \{vdd\} 4u \{vdd\} 4.005u 0)"}
C {devices/lab_pin.sym} 100 -510 0 0 {name=l23 lab=RST0}
C {devices/gnd.sym} 100 -450 0 0 {name=l24 lab=0}
C {devices/vsource.sym} 250 -480 0 0 {name=VRSTN value="dc 0 pwl(0 \{vdd\} 1u \{vdd\} 1.005u 0)"}
C {devices/lab_pin.sym} 250 -510 0 0 {name=l25 lab=RSTN}
C {devices/gnd.sym} 250 -450 0 0 {name=l26 lab=0}
C {devices/vsource.sym} 400 -480 0 0 {name=VSEL0 value="0"}
C {devices/lab_pin.sym} 400 -510 0 0 {name=l27 lab=SEL0}
C {devices/gnd.sym} 400 -450 0 0 {name=l28 lab=0}
C {devices/vsource.sym} 550 -480 0 0 {name=VSELBN value="\{vdd\}"}
C {devices/lab_pin.sym} 550 -510 0 0 {name=l29 lab=SELBN}
C {devices/gnd.sym} 550 -450 0 0 {name=l30 lab=0}
C {devices/vsource.sym} 100 -340 0 0 {name=VIBIAS value="\{vdd\}"}
C {devices/lab_pin.sym} 100 -370 0 0 {name=l31 lab=IBSUP}
C {devices/gnd.sym} 100 -310 0 0 {name=l32 lab=0}
C {devices/isource.sym} 250 -340 0 0 {name=IIBIAS value="\{ibias\}"}
C {devices/lab_pin.sym} 250 -370 0 0 {name=l33 lab=IBSUP}
C {devices/lab_pin.sym} 250 -310 0 0 {name=l34 lab=IBIAS}
C {devices/vsource.sym} 100 -200 0 0 {name=VZ value="\{vz\}"}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l35 lab=Z}
C {devices/gnd.sym} 100 -170 0 0 {name=l36 lab=0}
C {devices/ccvs.sym} 250 -200 0 0 {name=HNZ vnam=VZ value=1}
C {devices/lab_pin.sym} 250 -230 0 0 {name=l37 lab=NZ}
C {devices/gnd.sym} 250 -170 0 0 {name=l38 lab=0}
C {devices/bsource.sym} 400 -200 0 0 {name=BTK VAR=V FUNC="temper + 273.15"}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l39 lab=TK}
C {devices/gnd.sym} 400 -170 0 0 {name=l40 lab=0}
C {devices/code_shown.sym} 20 60 0 0 {name=PARAMS only_toplevel=true
value="tcleval(.param vdd=$vdd vcol_drop=[format %.6g [expr $vdd - $vcol]] vreset_drop=[format %.6g [expr $vdd - $vreset]]
+ ibias=[format %.6g [expr $cv_ibias * 1e-6]] vz=1.5 ccol=1p dv=0.05)"}
C {devices/code_shown.sym} 820 60 0 0 {name=CONTROL only_toplevel=true value=".control
set num_threads=1

* take G_pix at the reset level, RST high
op
let top = v(vreset)
let tk = v(tk)
let i_top = i(vz)
set top_value = $&top
set tk_value = $&tk
set i_top_value = $&i_top
let above = top + 0.01
set above_value = $&above
alter vvreset dc = $above_value
op
let g_reset = abs(i(vz) - $i_top_value) / 0.01
set g_reset_value = $&g_reset

* add up the noise at Z at the reset level
alter vvreset dc = $top_value
noise v(nz) vvref dec 20 10 10meg 1
let zn_all = onoise_total
set zn_all_value = $&zn_all

* take G_pix at full scale through MR held on
alter vvreset dc = 0
op
let i_zero = i(vz)
set i_zero_value = $&i_zero
alter vvreset dc = 0.01
op
let g_fs = abs($i_zero_value - i(vz)) / 0.01
set g_fs_value = $&g_fs

* open MR with VRESET at 0 V, which leaves PIX at 0 V, and add up the noise at Z
* A fully-on MR reads negative thermal noise in the kit's model, so RST is low here.
alter vvreset dc = 0
alter vrst0 dc = 0
noise v(nz) vvref dec 20 10 10meg 1
let zn_fs = onoise_total
set zn_fs_value = $&zn_fs

* run the dark transient with a tiny gmin, because the default gmin reads as dark current
option gmin=1e-18
tran 10n 1.02m 0 2u
meas tran i_on avg i(vvreset) from=2.4u to=2.49u
meas tran q_on integ i(vvreset) from=2.5u to=3.45u
meas tran dv_on pp v(vreset) from=2.45u to=3.45u
meas tran range_v find v(xtile.xr0c0.pix) at=5u
meas tran i_off avg i(vvreset) from=5.4u to=5.49u
meas tran q_off integ i(vvreset) from=5.5u to=6.45u
meas tran dv_off pp v(vreset) from=5.45u to=6.45u
meas tran top_start find v(xtile.xr0c0.pix) at=20u
meas tran top_end find v(xtile.xr0c0.pix) at=1.02m
meas tran bottom_start find v(xtile.xr1c0.pix) at=20u
meas tran bottom_end find v(xtile.xr1c0.pix) at=1.02m

* print only what every measurement defined
if length(i_on) > 0 & length(q_on) > 0 & length(dv_on) > 0 & length(i_off) > 0 & length(q_off) > 0 & length(dv_off) > 0 & length(range_v) > 0 & length(top_start) > 0 & length(top_end) > 0 & length(bottom_start) > 0 & length(bottom_end) > 0

  * take Cpix from row 0's four pixels, each charge less its standing current
  let cpix = ((i_on * 0.95u - q_on) / dv_on - (i_off * 0.95u - q_off) / dv_off) / 4
  let ktc = 1.380649e-23 * $tk_value / cpix

  * take the dark current from the released pixel's slope
  let slope_top = (top_start - top_end) / 1m
  let slope_bottom = (bottom_end - bottom_start) / 1m
  let idark = slope_top * cpix
  let dark_v = (abs(slope_top) + abs(slope_bottom)) * 33m

  * Take MR's share out at the reset level as G_pix^2 kT/C, the whole of its noise at PIX,
  * because the extracted netlist renumbers MR and its own term cannot be named.
  let zn_reset = sqrt(max($zn_all_value^2 - ($g_reset_value)^2 * ktc, 0))

  * refer the noise at Z to PIX and add kT/C
  let readout_fs = $zn_fs_value / $g_fs_value
  let readout_reset = zn_reset / $g_reset_value
  let vn_in = sqrt(readout_fs^2 + ktc)
  let vn_reset = sqrt(readout_reset^2 + ktc)

  * take the swing after t_int in the dark over the dark noise floor
  let swing = range_v - dark_v
  let floor = sqrt(ktc + 1.602177e-19 * abs(idark) * 33m / cpix^2 + readout_reset^2)
  let dr_db = 0
  if swing > floor
    let dr_db = 20 * log10(swing / floor)
  end

  let vn_in_mv = vn_in * 1e3
  let vn_reset_mv = vn_reset * 1e3
  let ktc_mv = sqrt(ktc) * 1e3
  let idark_fa = idark * 1e15
  let cpix_ff = cpix * 1e15
  let zn_fs_na = $zn_fs_value * 1e9
  let zn_reset_na = zn_reset * 1e9
  let gpix_fs_ua_v = $g_fs_value * 1e6
  let gpix_reset_ua_v = $g_reset_value * 1e6
  let dark_mv = dark_v * 1e3
  echo vn_in_mv = $&vn_in_mv
  echo vn_reset_mv = $&vn_reset_mv
  echo dr_db = $&dr_db
  echo idark_fa = $&idark_fa
  echo cpix_ff = $&cpix_ff
  echo ktc_mv = $&ktc_mv
  echo zn_fs_na = $&zn_fs_na
  echo zn_reset_na = $&zn_reset_na
  echo gpix_fs_ua_v = $&gpix_fs_ua_v
  echo gpix_reset_ua_v = $&gpix_reset_ua_v
  echo dark_mv = $&dark_mv
end
.endc"}
