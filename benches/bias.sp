nestle-sigma bias line and VICM
.param vdd=1.4

vdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10
ibias ibias 0 10u
rbias ibias 0 10meg

xbias vdd 0 ibias vref vicm vbp bias

.control
op
let vicm_mv = v(vicm)*1000
let vbp_v = v(vbp)
let iref_ua = -i(vref)*1e6
print vicm_mv vbp_v iref_ua
.endc
.end
