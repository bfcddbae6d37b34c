* Front-end AC and noise bench
.include spice/afe.sp

* supplies
* The slicers and bias sources have their own supplies, so that power_mw counts the front end alone.
Vfe vdd 0 dc {vdd} ac 0
Vsl vdd_slicer 0 {vdd}
Vref vdd_ref 0 {vdd}

* bias currents
Iib_tia vdd_ref ib_tia 20u
Iib_ch1 vdd_ref ib_ch1 20u
Iib_ch2 vdd_ref ib_ch2 20u
Iib_ch3 vdd_ref ib_ch3 20u

* photodiode at the mean photocurrent, and bond wires
Ipd pdp pdn dc 83.6u ac 1
Cpd pdp pdn 240f
Lbondp pdp bondp 0.2n
Rbondp bondp padp 0.1
Lbondn pdn bondn 0.2n
Rbondn bondn padn 0.1

* front end
Xafe padp padn outp outn vdd 0 ib_tia ib_ch1 ib_ch2 ib_ch3 afe

* slicer load
* Clocks low and trims at mid-scale (128, t7 high), as the five slicers and the three
* clock-load dummies sit on the data lines in the lane.
Iib_s0 vdd_ref ib_s0 20u
Iib_s1 vdd_ref ib_s1 20u
Iib_s2 vdd_ref ib_s2 20u
Iib_s3 vdd_ref ib_s3 20u
Iib_se vdd_ref ib_se 20u
Iib_d90 vdd_ref ib_d90 20u
Iib_d180 vdd_ref ib_d180 20u
Iib_d270 vdd_ref ib_d270 20u
Xslicer0 outp outn 0 0 0 0 0 0 0 0 vdd_slicer q0 vdd_slicer 0 ib_s0 slicer
Xslicer1 outp outn 0 0 0 0 0 0 0 0 vdd_slicer q1 vdd_slicer 0 ib_s1 slicer
Xslicer2 outp outn 0 0 0 0 0 0 0 0 vdd_slicer q2 vdd_slicer 0 ib_s2 slicer
Xslicer3 outp outn 0 0 0 0 0 0 0 0 vdd_slicer q3 vdd_slicer 0 ib_s3 slicer
Xslicere outp outn 0 0 0 0 0 0 0 0 vdd_slicer qe vdd_slicer 0 ib_se slicer trimpair=4 trimload=1.25
Xdummy90 outp outn 0 0 0 0 0 0 0 0 vdd_slicer qd90 vdd_slicer 0 ib_d90 slicer
Xdummy180 outp outn 0 0 0 0 0 0 0 0 vdd_slicer qd180 vdd_slicer 0 ib_d180 slicer
Xdummy270 outp outn 0 0 0 0 0 0 0 0 vdd_slicer qd270 vdd_slicer 0 ib_d270 slicer

.control
* operating point
echo "afe: operating point"
op
let ocm_v = (v(outp) + v(outn))/2
let power_mw = -i(vfe)*v(vdd)*1000
print ocm_v power_mw
let pd_reverse_v = v(padp) - v(padn)
print pd_reverse_v

* transimpedance, reference at 500 MHz
echo "afe: ac sweep"
ac dec 50 1meg 60g
let zt = db(v(outp) - v(outn))
meas ac zref find zt at=500meg
if length(zref) > 0
  let zt_dbohm = zref
  print zt_dbohm
  let zrel = zt - zref
  meas ac zpeak max zrel from=500meg to=60g
  meas ac f3db when zrel=-3 fall=last
  if length(zpeak) > 0
    let peaking_db = zpeak
    if zpeak < 0
      let peaking_db = 0
    end
    print peaking_db
  end
  if length(f3db) > 0
    let bw_ghz = f3db/1e9
    print bw_ghz
  end
end

* slicer-input noise, integrated from 10 MHz, above the coupling corner, to each band limit
* The sparse solver runs this deck, because KLU breaks .noise.
echo "afe: noise"
noise v(outp, outn) ipd dec 50 10meg 100g
setplot noise1
let density = onoise_spectrum^2
let f = frequency
let limits = vector(4)
let limits[0] = 9.375e9
let limits[1] = 20e9
let limits[2] = 60e9
let limits[3] = 100e9
let power = vector(4)*0
let k = 1
while k < length(f)
  let band = 0
  while band < 4
    if f[k-1] < limits[band]
      let top = f[k]
      let at_top = density[k]
      if f[k] > limits[band]
        let top = limits[band]
        let at_top = density[k-1] + (density[k] - density[k-1])*(top - f[k-1])/(f[k] - f[k-1])
      end
      let power[band] = power[band] + (density[k-1] + at_top)/2*(top - f[k-1])
    end
    let band = band + 1
  end
  let k = k + 1
end
if f[length(f)-1] < 100e9
  echo "afe: noise sweep stopped short of 100 GHz"
  quit 1
end
let noise_mv_rms_to_9g375 = sqrt(power[0])*1e3
let noise_mv_rms_to_20g = sqrt(power[1])*1e3
let noise_mv_rms_to_60g = sqrt(power[2])*1e3
let noise_mv_rms = sqrt(power[3])*1e3
let noise_mv_rms_above_20g = sqrt(power[3] - power[1])*1e3
print noise_mv_rms_to_9g375 noise_mv_rms_to_20g noise_mv_rms_to_60g noise_mv_rms noise_mv_rms_above_20g

* Input-referred noise is the whole-band slicer-input noise over the mid-band transimpedance, the
* usual definition, not ngspice's inoise_total, which refers each frequency through its own gain.
let noise_ua_rms = noise_mv_rms*1e-3/10^(ac1.zt_dbohm/20)*1e6
print noise_ua_rms

* supply to slicer input, 10 MHz to 6 GHz
echo "afe: supply sweep"
alter ipd acmag=0
alter vfe acmag=1
ac dec 20 10meg 6g
let supply = db(v(outp) - v(outn))
meas ac supply_gain_db max supply
if length(supply_gain_db) = 0
  echo "afe: supply sweep failed"
  quit 1
end
print supply_gain_db
echo "afe: done"
.endc
.end
