# Equations of the sizing tool

The sizing tool predicts every figure from closed-form equations held in three modules: `pixel_sizer/pixel.py` for the pixel's transfer and mismatch, `pixel_sizer/noise.py` for temporal noise and dynamic range, and `pixel_sizer/conveyor.py` for the conveyor. Each function takes plain numbers (or numpy arrays where the pixel voltage is swept) and returns a number, so you can call it directly from a script or a test. The device table supplies the numbers, but no function reads it.

Every argument is in SI units (V, A, F, S, Hz, K, s), except widths and lengths in um and Avt in V um. |VtP| is always passed as a positive magnitude. The equation numbers are those of "Linear Current-Mode Active Pixel Sensor". A NaN, an infinite value, a zero or negative beta, capacitance, conductance or temperature stops the function with a `SizerError` that names the argument.

## Pixel transfer

M2 converts the pixel voltage to a current in triode, and M3 passes it to the column line held at Vcol (Linear Current-Mode Active Pixel Sensor, section II.A).

| Eq. | Function | Result | Unit |
|---|---|---|---|
| (3) | `beta(mu0, theta, cox, w_um, l_um, vov)` | mu0 Cox (W/L) / (1 + theta Vov) | A/V2 |
| (1) | `reset_margin(vreset, vdd, vtp)` | Vdd - abs(VtP) - Vreset, positive when (1) holds | V |
| (1) | `reset_holds(vreset, vdd, vtp, vsd2=0.0)` | margin above vsd2, so M2 also stays in triode at the reset level | bool |
| (2) | `triode_current(vpix, vdd, vtp, vsd2, beta2)` | beta2 ((Vdd - Vpix - abs(VtP)) Vsd2 - Vsd2^2 / 2) | A |
| (4) | `column_voltage_at_a(vcol, vsd3)` | Vcol + Vsd3 | V |
| (5) | `gpix(beta2, vdd, vcol)` | -beta2 (Vdd - Vcol), negative | A/V |
| (6) | `conversion_gain(beta2, vdd, vcol, cpix)` | beta2 q (Vdd - Vcol) / C_pix | A per electron |
| | `conversion_gain_v(cpix)` | q / C_pix, on the pixel node | V per electron |
| | `saturation_charge(integration_range_v, cpix)` | C_pix range / q | electrons |
| | `reset_loss(cpix, vdd, vreset, vtn, cox, w_um, l_um, overlap_gate_v, overlap_f_um, c_wire=0.0)` | drop of Vpix when RST falls, in three terms | V |
| appendix | `transfer_exact(vpix, vdd, vcol, vtp, beta2, beta3, vsel=0.0, vtp3=None)` | column current with M3 | A |
| appendix | `vsd2_exact(...)`, same arguments | M2's source-drain voltage with M3 | V |
| appendix | `transfer_linear(...)`, same arguments | the linear-triode simplification | A |

The degradation term in eq. (3) is the device table's fit, because mobility taken at the gm peak predicts too much current (design review, R10). Pass beta2 at M2's own overdrive, Vdd - Vpix - abs(VtP). beta2 may be an array of the same length as vpix.

### Reset loss

When RST falls from Vdd to 0 V, Vpix ends a little below the reset level, and the integration range is the reset level less this loss. MR stays on until RST reaches Vreset + VtN, with VtN taken at MR's own source-bulk voltage Vreset, so the switch turns off at V_off = min(Vreset + VtN, Vdd). `reset_loss` returns three terms, each a charge over C_pix.

| Term | Charge | Source |
|---|---|---|
| `channel_v` | Cox W L (Vdd - V_off) / 2 | half of MR's channel charge at turn-off |
| `overlap_v` | W times the integral of c_gd(V) from 0 to V_off | MR's gate-drain capacitance per um while off, `overlap_f_um` on the grid `overlap_gate_v` |
| `wire_v` | C_wire V_off | the RST wire of the tile to PIX |

The overlap is integrated over the gate voltage because the kit's bias-dependent overlap rises by a factor of almost 3 as the gate approaches turn-off. It is held flat past the last grid point. Pass C_wire as 0 for the schematic pixel, which has no wiring. The result also carries `gate_off_v` and the sum `total_v`.

### Exact transfer with M3

`transfer_exact` solves M2 (source Vdd, gate Vpix, drain Va) and M3 (source Va, gate Vsel, drain Vcol) with the full quadratic term of eq. (2) in both. Write s for Vsd2, V for Vdd - Vcol, a2 for Vdd - Vpix - abs(VtP) and c for Vdd - Vsel - abs(VtP3). M3's overdrive is then c - s and its source-drain voltage V - s, and equal currents give

(beta2 + beta3)/2 s^2 - (beta2 a2 + beta3 c) s + beta3 V (c - V/2) = 0

whose smaller root is Vsd2. If that root reaches a2, M2 has saturated, so the current is beta2 a2^2 / 2 and s = c - sqrt((c - V)^2 + beta2 a2^2 / beta3). Below threshold the current is zero. The function stops if Vcol is not above Vsel + abs(VtP3), because M3 then leaves triode. vtp3 defaults to vtp, and you can pass M3's own threshold with its body effect, since M3's source sits about Vdd - Vcol below its n-well.

The appendix prints the same solution expanded in Va. Expanding the root above gives the printed structure term by term, with VtP read as the magnitude, but three places differ in the print:

- V_out in the beta3 bracket must read V_col.
- In the beta2 bracket the last term, -2 Vdd (Vpix + VtP), is set as a denominator but is one more term of the sum.
- The beta2 beta3 term under the root lacks + 2 abs(VtP) (abs(VtP) + Vpix).

With these three readings the printed form agrees with `transfer_exact` to 1e-9, and tests/test_pixel_model.py keeps it as a second calculation. Note that the root is multiplied by Vpix, so at full scale both roots give the same current.

The appendix's linear form, with both devices taken as I = beta Vov Vsd, is correct once (Vcol - VtP)^2 is read inside the root. `transfer_linear` solves the same two equations and matches it for Vsel = 0 and abs(VtP3) = abs(VtP). It drops the Vsd^2 / 2 term, so it reads about 7 % high at full scale with Vdd - Vcol = 0.3 V. The tool uses it only for comparison.

## Fixed pattern noise

| Eq. | Function | Result | Unit |
|---|---|---|---|
| (20) | `offset_sensitivity(beta2, vdd, vcol)` | beta2 (Vdd - Vcol), per volt of the signed VtP | A/V |
| (21) | `gain_sensitivity(vpix, vdd, vtp, vsd2)` | Vsd2 (Vdd - abs(VtP) - Vpix) - Vsd2^2 / 2 | V2 |
| | `sensitivity_ratio(current, di_dvt, vsg, vt, vsd)` | the kit's threshold sensitivity of a device's current over that of eq. (2) at the same bias | ratio |
| | `fpn_prediction(beta2, vdd, vcol, vtp, w2_um, l2_um, avt2_v_um, beta3=None, w3_um=None, l3_um=None, avt3_v_um=None, vsel=0.0, ratio2=1.0, ratio3=1.0)` | per-pixel FPN at Vpix = 0 V | % of full scale |

`fpn_prediction` takes sigma_Vt = Avt / sqrt(W L) for each device, with M3's own Avt where `avt3_v_um` is given. Without beta3 it uses eqs. (2) and (20) with Vsd2 = Vdd - Vcol, which reduces to 100 sigma_Vt2 / (a2 - V/2). With beta3, w3_um and l3_um it differentiates `transfer_exact` in M2's and in M3's threshold (1 mV central differences) and adds the two shares in power. Each share is multiplied by its device's `ratio2` or `ratio3`. The result carries `pct`, `m2_pct`, `m3_pct`, `i_fs`, `sigma_vt2`, `sigma_vt3` and a `note`.

Eq. (2) moves a device's current by 1 / (Vsg - Vt - Vsd/2) of itself per volt of threshold. In the kit a threshold shift also changes the mobility, because the model's effective field holds the threshold, so the current moves further. `sensitivity_ratio` gives the factor from a measured slope dI/dVt at the device's own bias. The device table measures that slope at M2's and M3's own sizes and full-scale bias, and the prediction applies the tt ratio at every corner. For M2 the ratio is about 1.3, and without it the FPN reads about 20 % low.

The note states that the figure holds threshold mismatch only. The kit models no beta mismatch for these devices (design review, R11), so the gain term of eq. (21), which at full scale adds sigma_beta / beta directly, is neither in the prediction nor in the Monte Carlo. Quote the note wherever you quote the number.

## Pixel noise and dark current

| Eq. | Function | Result | Unit |
|---|---|---|---|
| (8) | `reset_noise_v2(cpix, temp_k)` | kT / C_pix | V2 |
| (9) | `shot_noise_v2(i_ph, i_dark, cpix, t_int)` | q (abs(i_ph) + abs(i_dark)) t_int / C_pix^2 | V2 |
| (10) | `shot_noise_bound_v2(vreset_minus_vpix, cpix)` | q (Vreset - Vpix) / C_pix | V2 |
| (11) | `shot_exceeds_reset(v_int, temp_k)` | v_int above kT/q (25.85 mV at 300 K) | bool |
| (12) | `integration_time_bound(cpix, temp_k, i_dark)` | C_pix kT / (q abs(i_dark)), infinite at zero dark current | s |
| | `dark_current(area_um2, perim_um, dark_a_um2, dark_a_um)` | area dark_a_um2 + perimeter dark_a_um | A |
| | `dark_signal_v(i_dark, t_int, cpix)` | abs(i_dark) t_int / C_pix | V |
| | `saturation_time_s(integration_range_v, cpix, i_dark)` | range C_pix / abs(i_dark), infinite at zero dark current | s |

`dark_current` uses the diode fields of the device table, which hold the reverse current of diode_pw2nd_05v5 at the table's reverse bias, the reset level. A positive dark current flows from PIX to GND and discharges the pixel in the photocurrent's direction. Eq. (9) as printed assumes exactly this (section IV.A). Leakage in the other direction, such as MR's drain junction and subthreshold current in the paper's 0.18 um pixel (-80 fA), lowers the integrated voltage but raises the shot noise, because the shot noise of independent currents adds in power. For that reason `shot_noise_v2` and `integration_time_bound` take magnitudes, and a dark current of either direction shortens the bound of eq. (12).

## Readout noise of M2 and M3

The readout noise follows the small-signal circuit of Fig. 4 (section IV.B). M2 and M3 are conductances gds2 and gds3 in series from VDD, at AC ground, through node A to the column node X. X carries C_col to ground and the conveyor's input resistance r_col to AC ground, and the output I_col is the current in r_col. Each device has a channel noise current of density 4kT gamma g_n across it.

| Function | Result | Unit |
|---|---|---|
| `gds2(beta2, vdd, vpix, vtp, va)` | beta2 ((Vdd - Vpix - abs(VtP)) - (Vdd - Va)) | S |
| `gds3(beta3, vcol, vtp3, vsel=0.0)` | beta3 (Vcol - Vsel - abs(VtP3)) | S |
| `m2_noise_a2(gds2, gds3, r_col, c_col, temp_k, gamma=1.0, g_noise=None, f_low=10.0, f_high=10e6)` | M2's noise in I_col over the band | A2 |
| `m3_noise_a2(...)`, same arguments | M3's noise in I_col over the band | A2 |

### Derivation of eqs. (14) and (15)

With i2 the noise current of M2 (VDD to A) and i3 that of M3 (A to X), the node equations are

(gds2 + gds3) vA - gds3 vX = i2 - i3

-gds3 vA + (gds3 + 1/r_col + s C_col) vX = i3

and I_col = vX / r_col. Solving them gives the two transfers

I_col / i2 = gds3 / D(s), I_col / i3 = gds2 / D(s), D(s) = gds2 + gds3 + r_col gds2 gds3 + s r_col C_col (gds2 + gds3)

which share one pole at

f_p = (1/r_col + gds2 gds3 / (gds2 + gds3)) / (2 pi C_col)

so each device's noise over f_low to f_high is 4kT gamma g_n (g_other / D(0))^2 f_p (atan(f_high / f_p) - atan(f_low / f_p)). Over all frequencies this becomes

I_n,M2^2 = kT gamma g_n2 gds3^2 / (r_col C_col (gds2 + gds3) (gds2 + gds3 + r_col gds2 gds3))

I_n,M3^2 = kT gamma g_n3 gds2^2 / (r_col C_col (gds2 + gds3) (gds2 + gds3 + r_col gds2 gds3))

Pass f_low = 0 and f_high = math.inf to get these totals. tests/test_noise.py checks both the band and the total against a numerical solution of the two nodes integrated frequency by frequency.

The printed eqs. (14) and (15) are identical and share this denominator, but their numerator is 2kT for both devices. That is not a current squared (it has units of V2 Ohm), so the print has lost the noise conductance of the device and the square of the other device's conductance. The two devices differ by the ratio gds2 / gds3, and the wide, low-resistance M3 contributes the smaller share.

### Conductances and band

`gds2` is the derivative of eq. (2) in Vsd2. The printed eq. (17) subtracts 2 (Vdd - Va), which is the derivative of a triode law without the 1/2 on Vsd^2, so the tool does not follow the print there. At full scale with Vsd2 = 0.28 V the two differ by about 13 %. The function stops if M2 is not in triode. `gds3` does not depend on Va.

By default the noise conductance g_n is the device's own gds with gamma = 1. Eq. (16) instead takes gds2 at Va = Vdd, which is beta2 (Vdd - Vpix - abs(VtP)), and you can pass that as `g_noise` to follow the paper.

The total over all frequencies reaches the pole, which lies in the GHz range for an r_col of tens of ohms. The tool therefore integrates over the readout sampling band of 10 Hz to 10 MHz (section V.B, design review R3). Note that r_col is the conveyor's low-frequency input resistance. Above the conveyor's loop bandwidth its input impedance rises toward 1/gm_F, and the pixel's noise current flows into C_col instead of reaching Z. When the loop bandwidth lies below 10 MHz, these two functions therefore give an upper bound.

## Conveyor

| Eq. | Function | Result | Unit |
|---|---|---|---|
| (7) | `r_col(gm1, a0)` | 1 / (gm1 A0) | Ohm |
| (13) | `f_3db(r_col, c_col)` | 1 / (2 pi r_col C_col) | Hz |
| | `x_pole_hz(gm_f, c_col)` | gm_F / (2 pi C_col), the pole at X | Hz |
| | `gm_weak(i, n, temp_k)` | I / (n kT/q), MF in weak inversion | S |
| | `vtn_at(vsb, vsb_v, vt_v)` | VtN interpolated linearly in the body-effect table | V |
| | `tail_voltage(vcol, vtn_at_vsb, vov_n)` | common source of the input pair | V |
| | `input_headroom(vcol, vdd, vtp, vtn_at_vsb, vov_n=0.15, vov_p=0.2, vov_tail=0.2)` | least saturation margin of the input pair and its tail | V |

Judge `x_pole_hz` and `gm_weak` at the minimum pixel current plus the standing current, because MF runs in weak inversion there (architecture, section Conveyor).

### Input headroom

The op-amp's input pair is nfet_g5v0d10v5 with its bulk at GND and its gates at Vcol, the voltage on the conveyor's VREF port (X follows VREF). Its common source S sits one VtN and one overdrive below the gate, and S is also the pair's source-bulk voltage, so

S = Vcol - VtN(S) - Vov_n

The tool solves this for S with VtN interpolated in the device table's `vt_vsb_v`, and stops if S falls outside the table. The pMOS mirror holds the pair's drain at M = Vdd - abs(VtP) - Vov_p. The pair stays saturated while M - S is at least Vov_n, and substituting S gives the margin

margin_pair = Vdd - abs(VtP) - Vov_p + VtN(S) - Vcol

in which Vov_n acts only through S. The tail stays saturated while S is at least its own overdrive, margin_tail = S - Vov_tail. `input_headroom` returns the smaller of the two, positive when the stage works. Pass `vtn_at_vsb` as the pair (vsb_v, vt_vsb_v) from the device table. A single number is taken as a fixed VtN, which is how you reproduce the zero-Vsb rule that design review R1 rejected.

With sf -20 C-like numbers (abs(VtP) 1.081 V, VtN 0.74 V at Vsb = 0 V and 1.11 to 1.21 V between 1.5 and 2.0 V) and Vcol = 3.1 V, S settles at 1.78 V with VtN = 1.17 V and the margin is +0.086 V. The zero-Vsb VtN would give -0.341 V and reject a working pair.

### Conveyor noise at Z

| Function | Result | Unit |
|---|---|---|
| `conveyor_transfers(gm_f, r_col, c_col, loop_bandwidth_hz, f_low=10.0, f_high=10e6, g_pixel=0.0, g_x=0.0)` | a log frequency grid over the band and the transfers to Z of a current in MF's channel, of a current into X and of the op-amp's input voltage | Hz, A/A, A/A, A/V |
| `band_power(frequency, density, transfer)` | the integral of density abs(transfer)^2 over the grid, density a number or one value per frequency | A2 |

The paper leaves the readout circuit's own noise out (section IV.B), but MF's channel noise dominates the column (design review R3), so the tool models it. The op-amp is a single pole, A(s) = A0 / (1 + s A0 / w_u), with w_u = 2 pi `loop_bandwidth_hz`. A0 comes from r_col as (1/r_col - g_x)/gm_F - 1, so the model's DC input resistance equals r_col. g_x is MF's body and output conductance and the standing source's output conductance, which sit on X beside gm_F (1 + A). With Y = g_pixel + s C_col + gm_F (1 + A) + g_x, a current in MF's channel reaches Z by H = (g_pixel + s C_col) / Y, a current into X by 1 - H, and the op-amp's input noise by gm_F A H. Above the loop bandwidth g_x lowers H, by 0.70776 against 0.79355 at w C_col = 26 uS with gm_F = 20 uS and g_x = 6 uS, which tests/test_noise.py holds. The densities come from the device table (Conveyor design, section Noise at Z). With g_x = 0 and MF's density 4kT gamma gm_F the closed forms below hold.

MF's channel current leaving X toward Z is i_F = gm_F (vX - vG) + i_nF, and the current law at X is (g_pixel + s C_col) vX + i_F = 0. For MF's noise alone (vn = 0), vG = -A vX and

I_Z / i_nF = (g_pixel + s C_col) / (g_pixel + s C_col + gm_F (1 + A))

For the op-amp's noise alone (i_nF = 0),

I_Z / vn = -(g_pixel + s C_col) gm_F A / (g_pixel + s C_col + gm_F (1 + A))

Below the loop bandwidth the loop gain suppresses MF's noise, and the op-amp's noise appears as vn driving C_col (I_Z is about s C_col vn). Above it gm_F abs(A) falls below w C_col, so MF's noise passes from X to Z through C_col almost unattenuated, while the op-amp's term dies away. In the closed forms below the densities are 4kT gamma gm_F for MF and a white vn^2 for the op-amp. In weak inversion MF's noise is 2qI = 4kT (n/2) gm_F, so gamma is n/2, close to the default of 2/3. The tool integrates both on a logarithmic grid of 400 points a decade. The band must be finite and start above 0 Hz, because MF's term grows with f_high without limit.

With g_pixel = 0, a large A0, the op-amp pole well below the band and f_high well above the X pole, the integrals tend to a closed form. Here a = gm_F / C_col and w_u are in rad/s, and (a - w_u)/4 comes out in Hz.

I_MF^2 = 4kT gamma gm_F (f_high - (a - w_u)/4)

I_opamp^2 = vn^2 gm_F C_col w_u^2 / 4

The first shows the trade that the sizer makes through MF's current. MF's noise at Z grows with gm_F over the whole band above the X pole, while a smaller gm_F lowers the X pole and slows settling. tests/test_noise.py checks the function against both forms, with the small part beyond f_high written out, within 0.1 %.

## Input-referred noise and dynamic range

| Function | Result | Unit |
|---|---|---|
| `input_referred_noise_v(total_output_a2, gpix_abs, cpix, temp_k)` | sqrt(total / G_pix^2 + kT/C_pix) | V rms |
| `noise_floor_v(cpix, temp_k, i_dark, t_int, readout_noise_reset_v)` | sqrt(kT/C_pix + q abs(i_dark) t_int / C_pix^2 + v_r^2) | V rms |
| `dynamic_range_db(integration_range_v, cpix, temp_k, i_dark, t_int, readout_noise_reset_v)` | 20 log10((range - dark signal) / floor), 0 when the swing does not clear the floor | dB |
| `snr_db(signal_v, noise_v)` | 20 log10(signal / noise) | dB |

Sum M2's, M3's and the conveyor's terms at one operating point into `total_output_a2`, and pass abs(G_pix) at the same point. kT/C is added exactly once. At the reset level MR's own noise already integrates to kT/C, so you must never add an MR readout term as well (design review R4). The dynamic range takes the readout noise at the reset level, `readout_noise_reset_v`, with the same rule, and the dark-current shot noise over the integration time, 33 ms in the specification.

The signal of the dynamic range is the swing left after the integration time in the dark, the integration range less `dark_signal_v`. Once the dark signal reaches the range, the pixel is saturated by its own leakage and the function returns 0 dB. `saturation_time_s` gives the integration time at which that happens. In this kit the photodiode leaks about 93 pA in a full-pitch pixel at 85 C, so every hot corner saturates in 2 to 4 ms (design review, R17).

MR also leaks from the reset level into a pixel that light has discharged to 0 V. That current flows against the photocurrent and is the dark signal near full scale. The device table holds it at MR's own size (`i_off_a`), and the tool scales it with MR's W/L. The leak falls steeply as Vpix rises above 0 V, so the first-order figure i_leak t_int / C_pix that the tool reports overstates the shift of a bright pixel.
