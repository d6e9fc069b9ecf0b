* prres: the pseudo-resistor with its bias, at the operating point. One gt_pr as channel 1's INN-OUT element
* (half A referred to VREF, half B to OUT) with gt_prb and gt_bias from the MCU's 1 uA; VREF, OUT and
* the INN end (a) are bench sources at 0.389 VDD. OUT is moved, as in the amplifier (INN is a
* virtual ground), and the current is taken where the element meets INN. Small-signal R from
* +-10 mV (the mean of the two), the time constant R Cf with Cf = 200 fF (it bounds the recovery of
* a wake-up with a live signal), and the larger current at +-250 mV (the output swing of the
* 5 mVpp THD input): bounded by the bias.
.include $ROOT/benches/harness.spice
* itl1: up to 2000 Newton steps for an operating point (some samples of the extracted core
* needed more than 500)
.option gmin=1e-18 itl1=2000
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xref vsup ibias mcu_ibias
XB vdd 0 ibias 0 ib_ota1 ib_ota2 ib_buf ib_fs ib_pr ib_ovr1 ib_ovr2 gt_bias
* channel 2's replica on its own OUT2, at VREF
Vout2 out2 0 {0.389*vdd}
XPB vdd 0 ib_pr vref out out2 ga gb gb2 kc gt_prb
Vvref vref 0 {0.389*vdd}
Vout out 0 {0.389*vdd}
Va a 0 {0.389*vdd}
XPR a out ga gb vref out 0 gt_pr
.control
set num_threads=1
op
let vr = v(vref)
set vrs = "$&vr"
alter vout dc = $vrs + 0.01
op
let ip = i(va)
set ips = "$&ip"
alter vout dc = $vrs - 0.01
op
let im = -i(va)
set ims = "$&im"
alter vout dc = $vrs + 0.25
op
let i250p = i(va)
set i250ps = "$&i250p"
alter vout dc = $vrs - 0.25
op
let i_250_fa = 1e15*max(abs($i250ps), abs(i(va)))
let r_pr_tohm = 0.02/($ips + $ims)/1e12
let tau_cf_s = r_pr_tohm*1e12*200e-15
print r_pr_tohm tau_cf_s i_250_fa
.endc
.end
