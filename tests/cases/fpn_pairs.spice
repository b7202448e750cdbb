* FPN of 40 pixel pairs at full scale under mismatch
.include netlist/pixel.spice
.options seed=4211
VVDD VDD 0 {vdd}
VRST RST 0 {vdd}
VVRESET VRESET 0 0
VSELB SELB 0 0
VCOL COL 0 {vcol}

* every pixel draws its own mismatch; pixel a and b of one pair are one sample
xa0 VDD 0 VRESET RST SELB COL pixel
xb0 VDD 0 VRESET RST SELB COL pixel
xa1 VDD 0 VRESET RST SELB COL pixel
xb1 VDD 0 VRESET RST SELB COL pixel
xa2 VDD 0 VRESET RST SELB COL pixel
xb2 VDD 0 VRESET RST SELB COL pixel
xa3 VDD 0 VRESET RST SELB COL pixel
xb3 VDD 0 VRESET RST SELB COL pixel
xa4 VDD 0 VRESET RST SELB COL pixel
xb4 VDD 0 VRESET RST SELB COL pixel
xa5 VDD 0 VRESET RST SELB COL pixel
xb5 VDD 0 VRESET RST SELB COL pixel
xa6 VDD 0 VRESET RST SELB COL pixel
xb6 VDD 0 VRESET RST SELB COL pixel
xa7 VDD 0 VRESET RST SELB COL pixel
xb7 VDD 0 VRESET RST SELB COL pixel
xa8 VDD 0 VRESET RST SELB COL pixel
xb8 VDD 0 VRESET RST SELB COL pixel
xa9 VDD 0 VRESET RST SELB COL pixel
xb9 VDD 0 VRESET RST SELB COL pixel
xa10 VDD 0 VRESET RST SELB COL pixel
xb10 VDD 0 VRESET RST SELB COL pixel
xa11 VDD 0 VRESET RST SELB COL pixel
xb11 VDD 0 VRESET RST SELB COL pixel
xa12 VDD 0 VRESET RST SELB COL pixel
xb12 VDD 0 VRESET RST SELB COL pixel
xa13 VDD 0 VRESET RST SELB COL pixel
xb13 VDD 0 VRESET RST SELB COL pixel
xa14 VDD 0 VRESET RST SELB COL pixel
xb14 VDD 0 VRESET RST SELB COL pixel
xa15 VDD 0 VRESET RST SELB COL pixel
xb15 VDD 0 VRESET RST SELB COL pixel
xa16 VDD 0 VRESET RST SELB COL pixel
xb16 VDD 0 VRESET RST SELB COL pixel
xa17 VDD 0 VRESET RST SELB COL pixel
xb17 VDD 0 VRESET RST SELB COL pixel
xa18 VDD 0 VRESET RST SELB COL pixel
xb18 VDD 0 VRESET RST SELB COL pixel
xa19 VDD 0 VRESET RST SELB COL pixel
xb19 VDD 0 VRESET RST SELB COL pixel
xa20 VDD 0 VRESET RST SELB COL pixel
xb20 VDD 0 VRESET RST SELB COL pixel
xa21 VDD 0 VRESET RST SELB COL pixel
xb21 VDD 0 VRESET RST SELB COL pixel
xa22 VDD 0 VRESET RST SELB COL pixel
xb22 VDD 0 VRESET RST SELB COL pixel
xa23 VDD 0 VRESET RST SELB COL pixel
xb23 VDD 0 VRESET RST SELB COL pixel
xa24 VDD 0 VRESET RST SELB COL pixel
xb24 VDD 0 VRESET RST SELB COL pixel
xa25 VDD 0 VRESET RST SELB COL pixel
xb25 VDD 0 VRESET RST SELB COL pixel
xa26 VDD 0 VRESET RST SELB COL pixel
xb26 VDD 0 VRESET RST SELB COL pixel
xa27 VDD 0 VRESET RST SELB COL pixel
xb27 VDD 0 VRESET RST SELB COL pixel
xa28 VDD 0 VRESET RST SELB COL pixel
xb28 VDD 0 VRESET RST SELB COL pixel
xa29 VDD 0 VRESET RST SELB COL pixel
xb29 VDD 0 VRESET RST SELB COL pixel
xa30 VDD 0 VRESET RST SELB COL pixel
xb30 VDD 0 VRESET RST SELB COL pixel
xa31 VDD 0 VRESET RST SELB COL pixel
xb31 VDD 0 VRESET RST SELB COL pixel
xa32 VDD 0 VRESET RST SELB COL pixel
xb32 VDD 0 VRESET RST SELB COL pixel
xa33 VDD 0 VRESET RST SELB COL pixel
xb33 VDD 0 VRESET RST SELB COL pixel
xa34 VDD 0 VRESET RST SELB COL pixel
xb34 VDD 0 VRESET RST SELB COL pixel
xa35 VDD 0 VRESET RST SELB COL pixel
xb35 VDD 0 VRESET RST SELB COL pixel
xa36 VDD 0 VRESET RST SELB COL pixel
xb36 VDD 0 VRESET RST SELB COL pixel
xa37 VDD 0 VRESET RST SELB COL pixel
xb37 VDD 0 VRESET RST SELB COL pixel
xa38 VDD 0 VRESET RST SELB COL pixel
xb38 VDD 0 VRESET RST SELB COL pixel
xa39 VDD 0 VRESET RST SELB COL pixel
xb39 VDD 0 VRESET RST SELB COL pixel

.control
set num_threads=1
op

* read M3's drain current of each pixel, since all share one column source
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  let ia = abs(@m.xa{$n}.xm3.msky130_fd_pr__pfet_g5v0d10v5[id])
  let ib = abs(@m.xb{$n}.xm3.msky130_fd_pr__pfet_g5v0d10v5[id])
  let pair_pct = 100 * (ia - ib) / (sqrt(2) * (ia + ib) / 2)
  echo pair_pct = $&pair_pct
end
.endc
.end
