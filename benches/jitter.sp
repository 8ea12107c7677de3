jitter: period jitter of the macro, AN ESTIMATE from .op and .noise (not a periodic noise analysis)
* .noise is refused under KLU
.options sparse

.include benches/fixture.spice

* MACRO, BLOCK BY BLOCK
* Keep the wiring in step with osc/declivity.spice. vl must be a node of the bench, so the blocks are
* placed one by one, with the top's own wire loads alone: the leaves come extracted with theirs.
* The logic is static here: kit inverters hold the DAC at the reset code 32 and sreq low.
Xbias  vdd 0 ibias nb pb            dcl_bias
Xota   vdd 0 vref rtop pb pg        dcl_ota
Xcore  vdd 0 pg rtop ramp vh vn vlt vl lo lo lo lo lo hi lo dcl_core
Xhi    vddcmp 0 inph vh nb s_n      dcl_cmp_hi
Xnear  vddcmp 0 inph vn nb near_n   dcl_cmp_hi
Xlo    vddcmp 0 inpl vlt pb r_n     dcl_cmp_lo
Xlatch vdd 0 s_n lo rnf pb ramp vl clk armed dcl_latch
Xslope vdd 0 ramp clk pb islope     dcl_slope
Xtlo   vdd 0 0 vdd vdd lo           sky130_fd_sc_hd__inv_1
Xthi   0 0 0 vdd vdd hi             sky130_fd_sc_hd__inv_1
* the logic's locked output is left out: its load's input held low
Vlocked locked 0 dc 0
Cw_ramp ramp 0 12f
Cw_vl   vl   0 10f
Cw_vh   vh   0 6f
Cw_vn   vn   0 6f
Cw_vlt  vlt  0 6f
Cw_sn   s_n  0 5f
Cw_rn   r_n  0 5f
Cw_pg   pg   0 5f
Cw_rtop rtop 0 5f
Cw_nb   nb   0 8f
Cw_pb   pb   0 8f
* The comparators get their own ideal supply: through the fixture's 1 ohm their crowbar current at
* the trip point would close a loop that the oscillator does not have.
Vcmp   vddcmp 0 {vdd}
* latch held in reset
Vrnf   rnf 0 0
* cmp_lo's load: the latch's r_n gates
XLrp   vddcmp r_n vddcmp vddcmp sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLrn   0 r_n 0 0                sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLb1p  vddcmp r_n vddcmp vddcmp sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLb2n  0 r_n 0 0                sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* RAMP HOLD AND AMMETER
* Every load on the ramp must stay on the dcl_core side of Vam, so that i(vam) is the current that
* charges ramp - vl. Lhold and Cvlg are switched to 1 kH and 1 uF for the capacitance probe.
Vhold  hs vl dc 0.4
Lhold  hs rh 1e-12
Vam    ramp rh 0
Itest  0 rh dc 0 ac 1
Cvlg   vl 0 1e-18

* COMPARATOR INPUTS
* Their gate currents do not pass Vam, so the window does not feed back on itself.
Ewin   wn rh nqb tb 0
Vprh   inph wn dc 0 ac 1
Vprl   inpl rh dc 0 ac 1

* CHARGE WINDOW
* Q(t) - Q(t - T_c): integrator, DC block, ideal delay line, difference. Corners at 0.16 uHz.
Fint   0 nq Vam 1
Cint   nq 0 1
Rint   nq 0 1e6 noisy=0
Cb     nq nqb 1
Rb     nqb 0 1e6 noisy=0
Ed     dd 0 nqb 0 2
Rs     dd ta 50 noisy=0
Tdl    ta 0 tb 0 z0=50 td=250n
Rl     tb 0 50 noisy=0

* CMP_HI ALONE
* own bias, ideal inputs, a reset latch's s_n input as load
Vk     vddk 0 {vdd}
Ik     vddk ibk 2u
Rk     ibk 0 10meg
Xbk    vddk 0 ibk nbk pbk dcl_bias
Cwnbk  nbk 0 8f
Vkn    inkn 0 dc 1.0
Vkp    inkp inkn dc 0 ac 1
Xhk    vddk 0 inkp inkn nbk snk dcl_cmp_hi
Xlk    vddk 0 snk 0 0 pbk 0 0 clkk armedk dcl_latch
Cwsnk  snk 0 5f

* SWITCH R_ON
* a latch set, vlt - vl across the switch, its source at vl plus the bounce that osc prints at tt
.param vbounce=0.025
Vs     vdds 0 {vdd}
Vsns   sns 0 0
Vrns   rns 0 {vdd}
Vvls   vls 0 dc 0.225
Vrps   rps vls dc 0.065
Xls    vdds 0 sns 0 rns pb rps vls clks armeds dcl_latch

* POLY RESISTOR NOISE CHECK
* one string unit against an ideal resistor, whose 4kTR also gives kT
XRc    rc 0 0 sky130_fd_pr__res_high_po_1p41 l=13.25
Irc    0 rc dc 1u ac 1
Rid    ri 0 1k
Iri    0 ri dc 0 ac 1

.csparam vddc={vdd}
.csparam vbounce={vbounce}
.control
* Every scalar is made here, in the constants plot, so that every analysis' plot can update it.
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
let mp = 0
let kp = 0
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

* MID-SWING OPERATING POINT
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

* POLY RESISTOR NOISE AND KT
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

* CHARGE TIME
* T_c = integral of C(u) du / I_C(u), trapezoid over 9 points; C = 1 / (2 pi f |Z|) over 0.2 to 0.5 MHz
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

* CHARGE PART ALONE
* Every jitter spectrum runs from 100 Hz to 10 GHz at 50 points a decade.
op
let ic_mid = i(vam)
noise v(nqb,tb) vprh dec 50 100 10g
setplot previous
let s2 = onoise_spectrum^2
let sint = integ(s2)
let sigv = sqrt(sint[length(sint)-1])
let j_cur = 1e12*sigv/ic_mid

* CMP_HI TRIP POINTS BY BISECTION
* s_n is high while inp < inn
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

* CAPACITANCE AND SLOPE AT THE CROSSING
alter lhold = 1k
alter cvlg = 1u
noise v(rh) itest dec 10 2e5 5e5
setplot previous
let cv = 1/(2*pi*frequency*onoise_spectrum/inoise_spectrum)
let c_trip = mean(cv)
alter lhold = 1e-12
alter cvlg = 1e-18
let slope = ic_trip/c_trip

* ONE MILLIVOLT PAST THE TRIP POINT
* The comparators are linearised 1 mV past their trip points, where their inverters are saturated, and
* their noise is taken at the second stage (cmp_hi's y, cmp_lo's o2). At the trip point itself the
* inverters' gain of about 1,500 closes a loop, through sub-femtofarad couplings of the extracted cell
* from out, yb and y2 back to the first stage, that exists only within microvolts of the trip point;
* the ramp crosses those in picoseconds.
let mp = mid + 0.001
let kp = kmid + 0.001
alter vhold dc = $&mp
alter vkp dc = $&kp
op
if v(s_n) > 0.1*vddc | v(snk) > 0.1*vddc
  echo "error: cmp_hi's output is not saturated 1 mV past its trip point"
  let fails = 1
end

* THRESHOLD ALONE, WINDOW OFF
* the gain curve |A(f)/a0| weights vh - vl below
noise v(xhi.y) vprh dec 50 100 10g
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
if a0 < 30
  echo "error: cmp_hi's first two stages give a gain of $&a0 only"
  let fails = 1
end

* VH - VL ALONE
noise v(vh,vl) vprh dec 50 100 10g
setplot previous
let s2 = (onoise_spectrum*wgain)^2
let sint = integ(s2)
let j_vh = 1e12*sqrt(sint[length(sint)-1])/slope

* COHERENT CHARGE AND THRESHOLD
let gwin = 1/c_trip
alter ewin gain = $&gwin
noise v(xhi.y) vprh dec 50 100 10g
setplot previous
let a = onoise_spectrum/inoise_spectrum
let a0 = a[0]
let s2 = onoise_spectrum^2
let sint = integ(s2)
let j_ct = 1e12*sqrt(sint[length(sint)-1])/a0/slope
alter ewin gain = 0

* CMP_HI ALONE
noise v(xhk.y) vkp dec 50 100 10g
setplot previous
let a = onoise_spectrum/inoise_spectrum
let a0 = a[0]
let s2 = onoise_spectrum^2
let sint = integ(s2)
let j_cmp = 1e12*sqrt(sint[length(sint)-1])/a0/slope
if a0 < 30
  echo "error: the lone cmp_hi's first two stages give a gain of $&a0 only"
  let fails = 1
end

* RESET
* cmp_lo at its trip point by bisection; r_n is low while inp < inn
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
* 1 mV past the trip point, the ramp falling
let mp = mid - 0.001
alter vhold dc = $&mp
op
if v(r_n) > 0.1*vddc
  echo "error: cmp_lo's output is not saturated 1 mV past its trip point"
  let fails = 1
end
noise v(xlo.o2) vprl dec 50 100 10g
setplot previous
let a = onoise_spectrum/inoise_spectrum
let a0 = a[0]
let s2 = onoise_spectrum^2
let sint = integ(s2)
let sigv = sqrt(sint[length(sint)-1])/a0
if a0 < 10
  echo "error: cmp_lo's first two stages give a gain of $&a0 only"
  let fails = 1
end
* R_on of the switch, turned on
let vb = vl0 + vbounce
let vw = vlt0 - vl0
alter vvls dc = $&vb
alter vrps dc = $&vw
op
let ron = vw/abs(i(vrps))
let sr = vw/(ron*c_mid)
let j_lo = 1e12*sigv/sr

* KT/C LEFT ON C
let j_ktc = 1e12*sqrt(kt/c_mid)/slope

* FIGURES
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
