Conveyor core with its filter loads: alpha, beta, Zx, Z port, EA gain, Z noise and supply current

.include ../spice/ccii_core.spice

* supply and bias, with one inv_bias for each core because each sets the current of one EA
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd nbias bias_gen
Xinvbiasa vdd 0 vdd nbias vinva vcma inv_bias
Xinvbiasb vdd 0 vdd nbias vinvb vcmb inv_bias
Xinvbiasc vdd 0 vdd nbias vinvc vcmc inv_bias
Xinvbiasd vdd 0 vdd nbias vinvd vcmd inv_bias

* A: the filter around the core, for beta, Zx, the EA gain and the supply current
Vsupa vdd vdda 0
Vinva vinva vinvacore 0
Eya ya0 0 vcma 0 1
Vya ya1 ya0 dc 0 ac 0
Rya ya1 ya 10k
Xcorea vdda 0 vinvacore xa xa ya za nbias ccii_core
Ixa 0 xa dc 0 ac 0
Vixa xa xra 0
XRx1a xra lpa 0 sky130_fd_pr__res_high_po W=1.41 L=3047 mult=1 m=1
XC1a lpa 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
XC1za lpa za sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
Cloada lpa 0 1p
XRza za vcma 0 sky130_fd_pr__res_high_po W=1.41 L=6101 mult=1 m=1

* B: Z port. C1z and Rz return to an ideal copy of vcm, so that neither the X current
* nor vcm's own output impedance reaches Z.
Ezb vcmzb 0 vcmb 0 1
Eyb yb0 0 vcmb 0 1
Ryb yb0 yb 10k
Xcoreb vdd 0 vinvb xb xb yb zb nbias ccii_core
XRx1b xb lpb 0 sky130_fd_pr__res_high_po W=1.41 L=3047 mult=1 m=1
XC1b lpb 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
XC1zb lpb vcmzb sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
Cloadb lpb 0 1p
Izb 0 zb dc 0 ac 0
Vizb zb zrb 0
XRzb zrb vcmzb 0 sky130_fd_pr__res_high_po W=1.41 L=6101 mult=1 m=1

* C: Z into a short, for alpha and the noise current (read as a voltage across 1 ohm)
Eyc yc0 0 vcmc 0 1
Vyc yc1 yc0 dc 0 ac 0
Ryc yc1 yc 10k
Xcorec vdd 0 vinvc xc xc yc zc nbias ccii_core
Vixc xc xrc 0
XRx1c xrc lpc 0 sky130_fd_pr__res_high_po W=1.41 L=3047 mult=1 m=1
XC1c lpc 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
XC1zc lpc vcmc sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
Cloadc lpc 0 1p
Vizc zc vcmc 0
Hzc inz 0 Vizc 1

* D: the X pair's drive in each direction, X loaded by a swept DC current
Eyd yd0 0 vcmd 0 1
Ryd yd0 yd 10k
Xcored vdd 0 vinvd xd xd yd zd nbias ccii_core
Ixd 0 xdm dc 0
Vxdm xdm xd 0
XRzd zd vcmd 0 sky130_fd_pr__res_high_po W=1.41 L=6101 mult=1 m=1

.control
set num_threads=1
save xd yd vxdm#branch xa ya xcorea.outp xcorea.outn zb vixa#branch vixc#branch vizc#branch vizb#branch vsupa#branch vinva#branch inz

* idle supply current of core A, through vdd and through vinv
tran 1u 200u
let idd_core = -1
let iinv_core = -1
meas tran idd_core avg i(vsupa) from=150u to=200u
meas tran iinv_core avg i(vinva) from=150u to=200u
if idd_core > 0
  if iinv_core > 0
    let idd_total = (idd_core + iinv_core)*1e6
    set idd_core_ua = "$&idd_total"
  end
end

* Y to X and X to Z transfer
alter vya acmag = 1
alter vyc acmag = 1
ac dec 20 10 1meg
let beta_vec = mag(v(xa)/v(ya))
let alpha_vec = real(-i(vizc)/i(vixc))
let beta_meas = -1
let alpha_meas = -1
meas ac beta_meas find beta_vec at=1k
meas ac alpha_meas find alpha_vec at=1k
if beta_meas > 0
  set beta_fig = "$&beta_meas"
end
if alpha_meas > 0
  set alpha_fig = "$&alpha_meas"
end
let ea_dd1 = real(v(ya)[0] - v(xa)[0])
let ea_cm1 = real(v(ya)[0] + v(xa)[0])/2
let ea_out1 = real(v(xcorea.outp)[0] - v(xcorea.outn)[0])
set ea_dd1 = "$&ea_dd1"
set ea_cm1 = "$&ea_cm1"
set ea_out1 = "$&ea_out1"

* closed-loop X impedance, from the current that the core itself takes at X
alter vya acmag = 0
alter vyc acmag = 0
alter ixa acmag = 1
ac dec 20 10 1meg
let zx_vec = mag(v(xa)/(1 - i(vixa)))
let zx = -1
meas ac zx find zx_vec at=8k
if zx > 0
  set zx_8k_ohm = "$&zx"
end

* The loop leaves a DC offset between x and y, so the two EA halves convert the large
* common mode of the Y run into a differential output. We solve the Y run and the
* X-injection run together for the differential and common-mode-to-differential gains.
let ea_dd2 = real(v(ya)[0] - v(xa)[0])
let ea_cm2 = real(v(ya)[0] + v(xa)[0])/2
let ea_out2 = real(v(xcorea.outp)[0] - v(xcorea.outn)[0])
let ea_det = $ea_dd1*ea_cm2 - ea_dd2*$ea_cm1
if abs(ea_det) > 0
  let ea_gain = ($ea_out1*ea_cm2 - ea_out2*$ea_cm1)/ea_det
  if ea_gain > 0
    let ea_gain_db_value = 20*log10(ea_gain)
    set ea_gain_db = "$&ea_gain_db_value"
  end
end

* Z output admittance
alter ixa acmag = 0
alter izb acmag = 1
ac dec 20 10 1meg
let yz = (1 - i(vizb))/v(zb)
let gz_vec = real(yz)
let cz_vec = imag(yz)/(2*pi*frequency)
let gz = -1
let cz = -1
meas ac gz find gz_vec at=100
meas ac cz find cz_vec at=10k
if gz > 0
  let rzo = 1/gz
  set rzo_ohm = "$&rzo"
end
if cz > 0
  let cz_p = cz*1e12
  set cz_pf = "$&cz_p"
end

* peak X current: the load at which x leaves y by 20 mV, sunk (into X) and sourced
dc ixd -40u 40u 0.1u
let xerr = v(xd) - v(yd)
let x_sink = -1
let x_source = -1
meas dc x_sink find i(vxdm) when xerr=0.02 rise=1
meas dc x_source find i(vxdm) when xerr=-0.02 rise=1
if x_sink > 0
  let x_sink_peak = x_sink*1e6
  set x_sink_peak_ua = "$&x_sink_peak"
end
if x_source < 0
  let x_source_peak = -x_source*1e6
  set x_source_peak_ua = "$&x_source_peak"
end

* Z noise current into a short at 1 kHz
alter izb acmag = 0
alter vya acmag = 1
save all
noise v(inz) vya lin 2 1k 1.001k
setplot previous
if length(onoise_spectrum) = 2
  let inz = onoise_spectrum[0]*1e12
  set inz_pa = "$&inz"
end

if $?alpha_fig & $?beta_fig & $?zx_8k_ohm & $?rzo_ohm & $?cz_pf & $?ea_gain_db & $?inz_pa & $?idd_core_ua & $?x_sink_peak_ua & $?x_source_peak_ua
  echo "alpha = $alpha_fig"
  echo "beta = $beta_fig"
  echo "zx_8k_ohm = $zx_8k_ohm"
  echo "rzo_ohm = $rzo_ohm"
  echo "cz_pf = $cz_pf"
  echo "ea_gain_db = $ea_gain_db"
  echo "inz_pa = $inz_pa"
  echo "idd_core_ua = $idd_core_ua"
  echo "x_sink_peak_ua = $x_sink_peak_ua"
  echo "x_source_peak_ua = $x_source_peak_ua"
else
  echo "core: a measurement failed, no figures printed"
end
.endc
.end
