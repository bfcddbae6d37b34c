* Bias mirror bench

* feed the supply and the reference
* Vdip drops the die supply below {vdd} for the dip check.
Vsup sup 0 {vdd}
Vdip sup vdd 0
Iref vdd iref 20u

* place the mirror
Xbias iref vdd 0 ib_tia ib_ch1 ib_ch2 ib_ch3 ib_s0 ib_s1 ib_s2 ib_s3 ib_se ib_rxi ib_rxq ib_pii ib_piq
+ ib_d90 ib_d180 ib_d270 bias

* load each output with a block diode
* Vshift lifts or lowers ib_tia against its diode to reach both ends of the allowed V(ib).
Vm_tia ib_tia s_tia 0
Vshift s_tia d_tia 0
Nl_tia d_tia d_tia 0 0 nmos_lvt l=20n nfin=3
Vm_ch1 ib_ch1 d_ch1 0
Nl_ch1 d_ch1 d_ch1 0 0 nmos_lvt l=20n nfin=3
Vm_ch2 ib_ch2 d_ch2 0
Nl_ch2 d_ch2 d_ch2 0 0 nmos_lvt l=20n nfin=3
Vm_ch3 ib_ch3 d_ch3 0
Nl_ch3 d_ch3 d_ch3 0 0 nmos_lvt l=20n nfin=3
Vm_s0 ib_s0 d_s0 0
Nl_s0 d_s0 d_s0 0 0 nmos_lvt l=20n nfin=3
Vm_s1 ib_s1 d_s1 0
Nl_s1 d_s1 d_s1 0 0 nmos_lvt l=20n nfin=3
Vm_s2 ib_s2 d_s2 0
Nl_s2 d_s2 d_s2 0 0 nmos_lvt l=20n nfin=3
Vm_s3 ib_s3 d_s3 0
Nl_s3 d_s3 d_s3 0 0 nmos_lvt l=20n nfin=3
Vm_se ib_se d_se 0
Nl_se d_se d_se 0 0 nmos_lvt l=20n nfin=3
Vm_rxi ib_rxi d_rxi 0
Nl_rxi d_rxi d_rxi 0 0 nmos_lvt l=20n nfin=3
Vm_rxq ib_rxq d_rxq 0
Nl_rxq d_rxq d_rxq 0 0 nmos_lvt l=20n nfin=3
Vm_pii ib_pii d_pii 0
Nl_pii d_pii d_pii 0 0 nmos_lvt l=20n nfin=3
Vm_piq ib_piq d_piq 0
Nl_piq d_piq d_piq 0 0 nmos_lvt l=20n nfin=3
Vm_d90 ib_d90 d_d90 0
Nl_d90 d_d90 d_d90 0 0 nmos_lvt l=20n nfin=3
Vm_d180 ib_d180 d_d180 0
Nl_d180 d_d180 d_d180 0 0 nmos_lvt l=20n nfin=3
Vm_d270 ib_d270 d_d270 0
Nl_d270 d_d270 d_d270 0 0 nmos_lvt l=20n nfin=3

.control
set num_threads=1

* step the supply dip, 0 and 30 mV (0.635 V at slow)
dc vdip 0 0.03 0.03
let power_uw = -i(vsup)[0] * v(sup)[0] * 1e6
let errs = vector(16) * 0
let errs[0] = vecmax(abs(i(vm_tia) / 20u - 1))
let errs[1] = vecmax(abs(i(vm_ch1) / 20u - 1))
let errs[2] = vecmax(abs(i(vm_ch2) / 20u - 1))
let errs[3] = vecmax(abs(i(vm_ch3) / 20u - 1))
let errs[4] = vecmax(abs(i(vm_s0) / 20u - 1))
let errs[5] = vecmax(abs(i(vm_s1) / 20u - 1))
let errs[6] = vecmax(abs(i(vm_s2) / 20u - 1))
let errs[7] = vecmax(abs(i(vm_s3) / 20u - 1))
let errs[8] = vecmax(abs(i(vm_se) / 20u - 1))
let errs[9] = vecmax(abs(i(vm_rxi) / 20u - 1))
let errs[10] = vecmax(abs(i(vm_rxq) / 20u - 1))
let errs[11] = vecmax(abs(i(vm_pii) / 20u - 1))
let errs[12] = vecmax(abs(i(vm_piq) / 20u - 1))
let errs[13] = vecmax(abs(i(vm_d90) / 20u - 1))
let errs[14] = vecmax(abs(i(vm_d180) / 20u - 1))
let errs[15] = vecmax(abs(i(vm_d270) / 20u - 1))
let err_diode = vecmax(errs)
let vib = vector(16) * 0
let vib[0] = v(ib_tia)[0]
let vib[1] = v(ib_ch1)[0]
let vib[2] = v(ib_ch2)[0]
let vib[3] = v(ib_ch3)[0]
let vib[4] = v(ib_s0)[0]
let vib[5] = v(ib_s1)[0]
let vib[6] = v(ib_s2)[0]
let vib[7] = v(ib_s3)[0]
let vib[8] = v(ib_se)[0]
let vib[9] = v(ib_rxi)[0]
let vib[10] = v(ib_rxq)[0]
let vib[11] = v(ib_pii)[0]
let vib[12] = v(ib_piq)[0]
let vib[13] = v(ib_d90)[0]
let vib[14] = v(ib_d180)[0]
let vib[15] = v(ib_d270)[0]
let vib_min_mv = vecmin(vib) * 1000
let vib_max_mv = vecmax(vib) * 1000
echo "ib_tia $&i(vm_tia) A at $&v(ib_tia) V for vdd $&v(vdd) V"

* sweep ib_tia across the allowed range at both supplies
dc vshift -0.15 0.15 0.001 vdip 0 0.03 0.03
let inside = (v(ib_tia) ge 0.25) and (v(ib_tia) le 0.45)
let err_range = vecmax(abs(i(vm_tia) / 20u - 1) * inside)
let vlow = vecmin(v(ib_tia) + 1 - inside)
let vhigh = vecmax(v(ib_tia) * inside)
echo "ib_tia swept from $&vlow to $&vhigh V"

* print the figures
let worst = dc1.err_diode
if err_range > worst
  let worst = err_range
end
let worst_err_pct = worst * 100
let diode_err_pct = dc1.err_diode * 100
let range_err_pct = err_range * 100
echo "diode_err_pct = $&diode_err_pct"
echo "range_err_pct = $&range_err_pct"
echo "worst_err_pct = $&worst_err_pct"
echo "power_uw = $&dc1.power_uw"
echo "vib_min_mv = $&dc1.vib_min_mv"
echo "vib_max_mv = $&dc1.vib_max_mv"
.endc

.end
