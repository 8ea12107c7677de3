jitter: period jitter of the macro, AN ESTIMATE from .op and .noise (not a periodic noise analysis)
*
* What this is. ngspice has no periodic steady-state or periodic noise analysis, and its devices make
* no noise in a transient. So the period jitter here is an estimate: the circuit is frozen at the
* operating points that set each part of the period, .noise gives the spectra of its real noise
* sources (every MOS, the kit's poly resistors, the fixture's resistors), and arithmetic turns them
* into a time error. Every step is .op, .noise or arithmetic; no transient is run.
*
* One period, between clk falling edges: T = t_reset + t_charge + t_d, where the charge starts at
* the end of the reset (ramp = vl) and ends at the crossing of vh, and t_d is cmp_hi's decision after
* that crossing. Each part depends only on noise within its own period: the reset erases the ramp,
* so there is no accumulation from one period to the next (this is period jitter, not long-term
* jitter). The crossing happens when u = ramp - vl = Q/C reaches vh - vl (the ramp rides on vl,
* through C), so
*     dt = [ C dv_th(t) - dQ(t) ] / I_C,    dQ(t) = integral of i_n over the charge window (t - T_c, t)
* The parts:
*   charge     i_n, the capacitor leg's current noise (its own mirror units, and pg noise from the
*              OTA, R1, the reference leg, bias and vref), sensed by an ammeter with the ramp held
*              at vl + a fixed voltage; the window integral is built by a bench network (integrator,
*              ideal delay line of T_c, difference), exact for a rectangular window, flicker included.
*   threshold  the noise of vh - vl (string leg, R2 + R4, pg noise) and cmp_hi's own input noise,
*              both seen through cmp_hi's small-signal response at its trip point.
*   coherent   pg noise moves I_C and I_S together: slower than 1/T_c it cancels in T (the period is
*              ratiometric), near 1/T_c and above it does not. So the charge and threshold parts are
*              not summed in power: the windowed charge voltage dQ/C is added in series with cmp_hi's
*              input, and one .noise at cmp_hi's output gives both, with their correlation.
*   kT/C       the reset switch leaves kT/C on C when it opens, once each period.
*   reset      cmp_lo's input noise and the noise of vlt - vl, over the slope at which the switch pulls
*              the ramp through vlt ((vlt - vl) / (R_on C), R_on from the latch's switch, turned on).
*   period_jitter_est_ps = sqrt(coherent^2 + kT/C^2 + reset^2).
* The window is the true charge time, T_c = integral of C(u) du / I_C(u) (9 points), and dQ is turned
* into volts with C at the crossing, which is above C's mean (cmp_hi's input pair is on there): so
* even slow pg noise does not cancel fully, as in the circuit, where T is C (vh - vl) / I_C only if C
* is constant.
* Also printed: each part alone, and the sum of the parts in power as if they were independent.
*
* What it leaves out (say it with the figure):
*   - cyclostationarity: noise is taken at fixed operating points (the ramp held at mid-swing for the
*     charge part alone; at cmp_hi's trip point for the coherent part; at cmp_lo's trip point for the
*     reset), whereas the mirror's VSD sweeps 0.8 V and the comparators are saturated most of a period;
*   - the comparators' large-signal behaviour: each is linearised at its trip point (quasi-static),
*     and its small-signal response there weights the noise (cmp_hi_enbw_mhz is that noise
*     bandwidth: about 23 MHz at tt, of the order of 1 / (2 pi x its decision time of a few ns)); the
*     real ramp crosses the amplifier's linear range (a few mV) in about 1 ns, faster than its ~5 ns
*     time constant, which may widen the band that counts;
*   - the comparators are fed from their own ideal supply here: at the trip point their inverters
*     draw crowbar current, and through the fixture's 1 ohm supply that closes a small-signal loop
*     (supply -> mirror -> vh -> comparator) which does not exist in the oscillator, where the
*     inverters switch in picoseconds;
*   - the chip's reference and bias generator beyond the fixture's resistors (ideal sources);
*   - noise slower than f_lo = 100 Hz (a record of about 40 000 periods): it is frequency wander, not
*     period jitter; the supply's and the substrate's noise (ideal sources here, but for the fixture's
*     resistors); the noise of the latch, the switch driver and the clock buffer (sub-ps: sqrt(kT/C)
*     of a 10 fF node over a 10 V/ns edge is below 0.1 ps a gate);
*   - the kit's res_high_po has thermal noise only (no flicker term in its model).
*
* The circuit: the macro's blocks wired as osc/declivity.spice wires them, with small wire loads for
* the top's own routing, in benches/fixture.spice (keep the wiring in step with declivity.spice; the
* leaves come extracted in CI, their own wiring with them, so the loads are not those of
* declivity_schematic, which hold the leaves' wiring too). vl must be a node of
* the bench (the ramp is held relative to it), so the blocks are instantiated one by one. The latch is
* the real one, held in reset (its r_n pin at 0: switch off, clk high, the charging state); cmp_lo's
* output r_n is loaded by copies of the latch's r_n gates instead. A second copy of cmp_hi (with its
* own dcl_bias, ideal inputs and the latch's s_n input as load) gives its own noise alone, and a third
* latch, set, gives the switch's R_on.
*
* Figures: period_jitter_est_ps; parts jit_charge_threshold_ps (coherent), jit_current_ps (charge
* alone), jit_threshold_ps (vh - vl and cmp_hi together), jit_vh_ps (vh - vl alone), jit_cmp_hi_ps
* (cmp_hi alone), jit_ktc_ps, jit_reset_ps, jit_powersum_ps (the parts summed as if independent);
* and slope_v_per_us, ic_ua and c_pf (at the crossing), c_mid_pf (mid-swing), tc_ns, ron_ohm,
* reset_slope_v_per_ns, cmp_hi_enbw_mhz, cmp_hi_offset_mv, cmp_lo_offset_mv, res_noise_ratio (the
* kit resistor's noise over 4kTR: 1 when poly resistors make noise in .noise), jitter_fails (0 or 1;
* on 1 the headline figure is not printed, so the row fails).

* .noise is refused under KLU
.options sparse

.include benches/fixture.spice

* ---------------- the macro, block by block (as osc/declivity.spice), and the top's wire loads
Xbias  vdd 0 ibias nb pb            dcl_bias
Xota   vdd 0 vref rtop pb pg        dcl_ota
Xcore  vdd 0 pg rtop ramp vh vlt vl dcl_core
Xhi    vddcmp 0 inph vh nb s_n      dcl_cmp_hi
Xlo    vddcmp 0 inpl vlt pb r_n     dcl_cmp_lo
Xlatch vdd 0 s_n rnf ramp vl clk    dcl_latch
Cw_ramp ramp 0 12f
Cw_vl   vl   0 10f
Cw_vh   vh   0 6f
Cw_vlt  vlt  0 6f
Cw_sn   s_n  0 5f
Cw_rn   r_n  0 5f
Cw_pg   pg   0 5f
Cw_rtop rtop 0 5f
Cw_nb   nb   0 8f
Cw_pb   pb   0 8f
* the comparators' own supply (see above)
Vcmp   vddcmp 0 {vdd}
* the latch held in reset: its r_n pin at 0 V
Vrnf   rnf 0 0
* cmp_lo's load: the latch's r_n gates (inverter pfet 2 / nfet 1, NAND pfet 2 / nfet 1) as gate loads
XLrp   vddcmp r_n vddcmp vddcmp sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLrn   0 r_n 0 0                sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLb1p  vddcmp r_n vddcmp vddcmp sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLb2n  0 r_n 0 0                sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---------------- the ramp held at vl + vhold, through the ammeter Vam (the capacitor leg's current:
* every load on the ramp sits on the dcl_core side of Vam, so i(vam) = I_leg - C_par dvl/dt, which
* is what charges u = ramp - vl). Lhold (1 pH, 1 kH for the capacitance probe) and Cvlg (1e-18 F,
* 1 uF for the probe: vl held at AC ground, as it is while the ramp charges) are altered in .control.
Vhold  hs vl dc 0.4
Lhold  hs rh 1e-12
Vam    ramp rh 0
Itest  0 rh dc 0 ac 1
Cvlg   vl 0 1e-18
* cmp_hi sees rh + the windowed charge voltage (Ewin, gain 1/C set in .control) + a probe (Vprh, the
* .noise input that gives the comparator's gain); cmp_lo sees rh + its probe. Their gate currents do
* not pass Vam, so the window does not feed back on itself.
Ewin   wn rh nqb tb 0
Vprh   inph wn dc 0 ac 1
Vprl   inpl rh dc 0 ac 1
* window network: Fint/Cint integrate i(vam) (1 V per C); Cb/Rb block its DC (so Ewin is exactly 0 at
* DC); the matched ideal line delays it by T_c; Ewin takes the difference: Q(t) - Q(t - T_c).
* Corners 0.16 uHz, far below f_lo. Bench resistors are noiseless (noisy=0).
Fint   0 nq Vam 1
Cint   nq 0 1
Rint   nq 0 1e6 noisy=0
Cb     nq nqb 1
Rb     nqb 0 1e6 noisy=0
Ed     dd 0 nqb 0 2
Rs     dd ta 50 noisy=0
Tdl    ta 0 tb 0 z0=50 td=250n
Rl     tb 0 50 noisy=0

* ---------------- cmp_hi alone: own bias (2 uA pin, 10 Mohm), ideal inputs (inn at vh, inp = inn +
* its offset, found below), the latch's s_n input as load (a latch held in reset, switch pins at 0)
Vk     vddk 0 {vdd}
Ik     vddk ibk 2u
Rk     ibk 0 10meg
Xbk    vddk 0 ibk nbk pbk dcl_bias
Cwnbk  nbk 0 8f
Vkn    inkn 0 dc 1.0
Vkp    inkp inkn dc 0 ac 1
Xhk    vddk 0 inkp inkn nbk snk dcl_cmp_hi
Xlk    vddk 0 snk 0 0 0 clkk dcl_latch
Cwsnk  snk 0 5f

* ---------------- the reset switch's R_on: a latch set (s_n = 0, r_n = vdd), its ramp pin at
* vlt - vl above its vl pin, the vl pin at vl + the reset's bounce (osc prints vl_bounce_mv, 25.7 at tt)
.param vbounce=0.025
Vs     vdds 0 {vdd}
Vsns   sns 0 0
Vrns   rns 0 {vdd}
Vvls   vls 0 dc 0.225
Vrps   rps vls dc 0.065
Xls    vdds 0 sns rns rps vls clks dcl_latch

* ---------------- do the kit's poly resistors make noise? one string unit against an ideal resistor,
* whose 4kTR also gives kT at the run's temperature
XRc    rc 0 0 sky130_fd_pr__res_high_po_1p41 l=13.25
Irc    0 rc dc 1u ac 1
Rid    ri 0 1k
Iri    0 ri dc 0 ac 1

.csparam vddc={vdd}
.csparam vbounce={vbounce}
.control
* all scalars live in the constants plot, so that every analysis' plot can update them
let half = vddc/2
let ic_mid = 0
let ic_trip = 0
let vh0 = 0
let vl0 = 0
let vlt0 = 0
let dv = 0
let c_mid = 0
let c_trip = 0
let tc = 0
let tcsum = 0
let kk = 0
let uu = 0
let icu = 0
let cu = 0
let slope = 0
let lo = 0
let hi = 0
let mid = 0
let klo = 0
let khi = 0
let kmid = 0
let k = 0
let a0 = 0
let wgain = 0
let enbw = 0
let skit = 0
let kt = 0
let rkit = 0
let ratio = 0
let ron = 0
let sr = 0
let vb = 0
let vw = 0
let vos_hi = 0
let vos_lo = 0
let sigv = 0
let j_cur = 0
let j_ct = 0
let j_thr = 0
let j_vh = 0
let j_cmp = 0
let j_lo = 0
let j_ktc = 0
let gwin = 0
let fails = 0

* ---------- 1. mid-swing operating point (ramp = vl + 0.4 V)
op
let ic_mid = i(vam)
let vh0 = v(vh)
let vl0 = v(vl)
let vlt0 = v(vlt)
let dv = vh0 - vl0
let rkit = v(rc)/1u
if ic_mid < 3u | ic_mid > 30u
  echo "error: capacitor leg current $&ic_mid A is not about 10 uA (switch on, or a failed operating point)"
  let fails = 1
end
if v(clk) < half
  echo "error: the latch is not in reset (clk low): the switch shorts the ramp"
  let fails = 1
end

* ---------- 2. poly resistor noise, and kT
noise v(rc) irc lin 2 1k 2k
setplot previous
let skit = onoise_spectrum[0]^2
noise v(ri) iri lin 2 1k 2k
setplot previous
let kt = onoise_spectrum[0]^2/(4*1k)
let ratio = skit/(4*kt*rkit)
if ratio < 0.9 | ratio > 1.1
  echo "error: res_high_po noise is $&ratio of 4kTR: poly resistors are not noisy in .noise"
  let fails = 1
end

* ---------- 3. the charge time T_c = integral of C(u) du / I_C(u) from u = 0 to vh - vl (9 points,
* trapezoid): at each u, I_C from the ammeter and C, the small-signal capacitance of u = ramp - vl,
* from Itest into the ramp with vl at AC ground and the hold opened by 1 kH: C = 1 / (2 pi f |Z|),
* averaged over 0.2 to 0.5 MHz (the slow ramp's, quasi-static value: the mirror's output conductance
* is below 0.2 % of the capacitor's there). It sets the window; C at mid-swing sets kT/C and the
* reset's slope.
let tcsum = 0
let kk = 0
while kk < 9
  let uu = dv*kk/8
  alter vhold dc = $&uu
  op
  let icu = i(vam)
  alter lhold = 1k
  alter cvlg = 1u
  noise v(rh) itest dec 10 2e5 5e5
  setplot previous
  let cv = 1/(2*pi*frequency*onoise_spectrum/inoise_spectrum)
  let cu = mean(cv)
  alter lhold = 1e-12
  alter cvlg = 1e-18
  if kk = 0 | kk = 8
    let tcsum = tcsum + 0.5*cu/icu
  else
    let tcsum = tcsum + cu/icu
  end
  if kk = 4
    let c_mid = cu
  end
  let kk = kk + 1
end
let tc = tcsum*dv/8
alter tdl td = $&tc
alter vhold dc = 0.4

* ---------- 4. the charge part alone (mid-swing, u = 0.4 V): sigma of Q(t) - Q(t - T_c), over I_C.
* Every jitter spectrum below runs from f_lo = 100 Hz to 10 GHz, 50 points a decade (100 a decade
* changes the figures by less than 0.1 %).
op
let ic_mid = i(vam)
noise v(nqb,tb) vprh dec 50 100 10g
setplot previous
let s2 = onoise_spectrum^2
let sint = integ(s2)
let sigv = sqrt(sint[length(sint)-1])
let j_cur = 1e12*sigv/ic_mid

* ---------- 5. trip points: cmp_hi in the macro (ramp held) and cmp_hi alone, by bisection
* (s_n is high while inp < inn)
alter vkn dc = $&vh0
let lo = dv - 0.05
let hi = dv + 0.05
let klo = -0.05
let khi = 0.05
alter vhold dc = $&lo
alter vkp dc = $&klo
op
if v(s_n) < half | v(snk) < half
  echo "error: cmp_hi's trip point is not above vh - 50 mV"
  let fails = 1
end
alter vhold dc = $&hi
alter vkp dc = $&khi
op
if v(s_n) > half | v(snk) > half
  echo "error: cmp_hi's trip point is not below vh + 50 mV"
  let fails = 1
end
let k = 0
while k < 36
  let mid = (lo + hi)/2
  let kmid = (klo + khi)/2
  alter vhold dc = $&mid
  alter vkp dc = $&kmid
  op
  if v(s_n) > half
    let lo = mid
  else
    let hi = mid
  end
  if v(snk) > half
    let klo = kmid
  else
    let khi = kmid
  end
  let k = k + 1
end
op
let vos_hi = 1000*(mid - (v(vh) - v(vl)))
let ic_trip = i(vam)

* ---------- 6. capacitance at the trip point (as in 3), and the slope at the crossing
alter lhold = 1k
alter cvlg = 1u
noise v(rh) itest dec 10 2e5 5e5
setplot previous
let cv = 1/(2*pi*frequency*onoise_spectrum/inoise_spectrum)
let c_trip = mean(cv)
alter lhold = 1e-12
alter cvlg = 1e-18
let slope = ic_trip/c_trip

* ---------- 7. threshold alone (window off): all noise at s_n, referred to cmp_hi's input by its
* low-frequency gain a0; its gain curve |A(f)/a0| is kept to weight vh - vl in step 8
noise v(s_n) vprh dec 50 100 10g
setplot previous
let a = onoise_spectrum/inoise_spectrum
let a0 = a[0]
let wgain = a/a0
let e2 = wgain^2
let ei = integ(e2)
let enbw = ei[length(ei)-1]
let s2 = onoise_spectrum^2
let sint = integ(s2)
let j_thr = 1e12*sqrt(sint[length(sint)-1])/a0/slope
if a0 < 1e3
  echo "error: cmp_hi is not at its trip point (gain $&a0 to s_n)"
  let fails = 1
end

* ---------- 8. vh - vl alone, through cmp_hi's response
noise v(vh,vl) vprh dec 50 100 10g
setplot previous
let s2 = (onoise_spectrum*wgain)^2
let sint = integ(s2)
let j_vh = 1e12*sqrt(sint[length(sint)-1])/slope

* ---------- 9. coherent: the windowed charge voltage dQ/C in series with cmp_hi's input
let gwin = 1/c_trip
alter ewin gain = $&gwin
noise v(s_n) vprh dec 50 100 10g
setplot previous
let a = onoise_spectrum/inoise_spectrum
let a0 = a[0]
let s2 = onoise_spectrum^2
let sint = integ(s2)
let j_ct = 1e12*sqrt(sint[length(sint)-1])/a0/slope
alter ewin gain = 0

* ---------- 10. cmp_hi alone (ideal inputs at its trip point)
noise v(snk) vkp dec 50 100 10g
setplot previous
let a = onoise_spectrum/inoise_spectrum
let a0 = a[0]
let s2 = onoise_spectrum^2
let sint = integ(s2)
let j_cmp = 1e12*sqrt(sint[length(sint)-1])/a0/slope
if a0 < 1e3
  echo "error: the lone cmp_hi is not at its trip point (gain $&a0)"
  let fails = 1
end

* ---------- 11. the reset: cmp_lo at its trip point (r_n is low while inp < inn)
let lo = vlt0 - vl0 - 0.04
let hi = vlt0 - vl0 + 0.04
alter vhold dc = $&lo
op
if v(r_n) > half
  echo "error: cmp_lo's trip point is not above vlt - 40 mV"
  let fails = 1
end
alter vhold dc = $&hi
op
if v(r_n) < half
  echo "error: cmp_lo's trip point is not below vlt + 40 mV"
  let fails = 1
end
let k = 0
while k < 36
  let mid = (lo + hi)/2
  alter vhold dc = $&mid
  op
  if v(r_n) > half
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
op
let vos_lo = 1000*(mid - (v(vlt) - v(vl)))
noise v(r_n) vprl dec 50 100 10g
setplot previous
let a = onoise_spectrum/inoise_spectrum
let a0 = a[0]
let s2 = onoise_spectrum^2
let sint = integ(s2)
let sigv = sqrt(sint[length(sint)-1])/a0
if a0 < 1e3
  echo "error: cmp_lo is not at its trip point (gain $&a0 to r_n)"
  let fails = 1
end
* R_on of the switch, turned on, with vlt - vl across it
let vb = vl0 + vbounce
let vw = vlt0 - vl0
alter vvls dc = $&vb
alter vrps dc = $&vw
op
let ron = vw/abs(i(vrps))
let sr = vw/(ron*c_mid)
let j_lo = 1e12*sigv/sr

* ---------- 12. kT/C left on C when the switch opens
let j_ktc = 1e12*sqrt(kt/c_mid)/slope

* ---------- figures
let tot = sqrt(j_ct^2 + j_ktc^2 + j_lo^2)
let psum = sqrt(j_cur^2 + j_thr^2 + j_ktc^2 + j_lo^2)
let slope_us = slope*1e-6
let ic_ua = ic_trip*1e6
let c_pf = c_trip*1e12
let c_mid_pf = c_mid*1e12
let tc_ns = tc*1e9
let sr_ns = sr*1e-9
let enbw_mhz = enbw*1e-6
echo "note: period jitter is an ESTIMATE from .op and .noise (no periodic noise analysis)"
echo "jit_charge_threshold_ps = $&j_ct"
echo "jit_current_ps = $&j_cur"
echo "jit_threshold_ps = $&j_thr"
echo "jit_vh_ps = $&j_vh"
echo "jit_cmp_hi_ps = $&j_cmp"
echo "jit_ktc_ps = $&j_ktc"
echo "jit_reset_ps = $&j_lo"
echo "jit_powersum_ps = $&psum"
echo "slope_v_per_us = $&slope_us"
echo "ic_ua = $&ic_ua"
echo "c_pf = $&c_pf"
echo "c_mid_pf = $&c_mid_pf"
echo "tc_ns = $&tc_ns"
echo "ron_ohm = $&ron"
echo "reset_slope_v_per_ns = $&sr_ns"
echo "cmp_hi_enbw_mhz = $&enbw_mhz"
echo "cmp_hi_offset_mv = $&vos_hi"
echo "cmp_lo_offset_mv = $&vos_lo"
echo "res_noise_ratio = $&ratio"
echo "jitter_fails = $&fails"
if fails = 0
  echo "period_jitter_est_ps = $&tot"
else
  echo "error: a check failed: period_jitter_est_ps is not printed"
end
.endc
.end
