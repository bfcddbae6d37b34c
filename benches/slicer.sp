* Slicer bench
.param code=128 mode=0 vlo=-0.4 vhi=0.4 vcm=0.45

* trim code bits
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)} b7={floor(code/128)-2*floor(code/256)}

* supplies and reference
Vdd vdd 0 {vdd}
Iib vdd ib 20u

* trim code
Vt0 t0 0 {b0*vdd}
Vt1 t1 0 {b1*vdd}
Vt2 t2 0 {b2*vdd}
Vt3 t3 0 {b3*vdd}
Vt4 t4 0 {b4*vdd}
Vt5 t5 0 {b5*vdd}
Vt6 t6 0 {b6*vdd}
Vt7 t7 0 {b7*vdd}

* clock, rising 50% at 160 ps + k x 320 ps
Vclk clks 0 PULSE(0 {vdd} 150p 20p 20p 140p 320p)
Rclk clks clk 50

* In mode 0 the differential input ramps from vlo to vhi between 1.6 ns and 14.4 ns. In mode 1
* it alternates between vlo and vhi on successive clock edges, switching mid-precharge.
Vramp ramp 0 PWL(0 {vlo} 1.6n {vlo} 14.4n {vhi})
Valt alt 0 PULSE({vlo} {vhi} 397.5p 5p 5p 315p 640p)
Bip ips 0 V={vcm + 0.5*((1-mode)*v(ramp) + mode*v(alt))}
Bin ins 0 V={vcm - 0.5*((1-mode)*v(ramp) + mode*v(alt))}
Rip ips inp 100
Rin ins inn 100

* slicer and its load
X1 inp inn clk t0 t1 t2 t3 t4 t5 t6 t7 q vdd 0 ib slicer
Cq q 0 2f

.control
set num_threads=1
set ok = 1

* operating point
op
let hvv = 0.5*v(vdd)
set hv = "$&hvv"
let vddv = v(vdd)
set vddval = "$&vddv"
let vib_mv = 1000*v(ib)
echo "ib_mv = $&vib_mv"

* find the threshold at each code, a coarse ramp then a fine one
foreach code 128 96 160 0 255
  set lo = -0.4
  set hi = 0.4
  foreach pass 0 1
    if $ok > 0
      alterparam code = $code
      alterparam mode = 0
      alterparam vlo = $lo
      alterparam vhi = $hi
      reset
      tran 1p 15n
      let tq = -1
      meas tran tq when v(q)=$hv rise=1 td=1.6n
      let kedge = floor((tq - 160p)/320p)
      let tedge = 160p + kedge*320p
      let slope = ($hi - $lo)/12.8n
      let vth = $lo + slope*(tedge - 1.6n) - 0.5*slope*320p
      if tq < 0
        echo "threshold search failed at code $code: q never rose"
        set ok = 0
      end
      if tedge < 1.92n
        echo "threshold search failed at code $code: q rose at the ramp start"
        set ok = 0
      end
      echo "code $code pass $pass threshold $&vth V"
      let lov = vth - 0.015
      let hiv = vth + 0.015
      set lo = "$&lov"
      set hi = "$&hiv"
      set th$code = "$&vth"
    end
  end
end

if $ok > 0
  let offset_mv = 1000*$th128
  let step_mv = 1000*($th160 - $th96)/64
  let range_lo_mv = 1000*$th0
  let range_hi_mv = 1000*$th255
  echo "offset_mv = $&offset_mv"
  echo "step_mv = $&step_mv"
  echo "range_lo_mv = $&range_lo_mv"
  echo "range_hi_mv = $&range_hi_mv"
end

* clock to q, 2 mV either side of the code-128 threshold
if $ok > 0
  let lov = $th128 + 0.002
  let hiv = $th128 - 0.002
  alterparam code = 128
  alterparam mode = 1
  alterparam vlo = $&lov
  alterparam vhi = $&hiv
  reset
  tran 1p 5.44n
  let tcq = 0
  let krlast = -1
  foreach n 3 4 5 6 7
    let tr = -1
    let tf = -1
    meas tran tr when v(q)=$hv rise=$n
    meas tran tf when v(q)=$hv fall=$n
    if tr < 0 or tf < 0
      echo "clock to q failed: q does not toggle"
      set ok = 0
    end

    * check that q rises after every even edge and falls after every odd one
    let kr = floor((tr - 160p)/320p)
    let kf = floor((tf - 160p)/320p)
    let krodd = kr - 2*floor(kr/2)
    if krodd > 0 or abs(kf - kr) > 1 or (krlast >= 0 and kr - krlast > 2)
      echo "clock to q failed: a 2 mV decision was wrong"
      set ok = 0
    end
    let krlast = kr
    let tcr = tr - 160p - kr*320p
    let tcf = tf - 160p - kf*320p
    if tcr > tcq
      let tcq = tcr
    end
    if tcf > tcq
      let tcq = tcf
    end
  end

  * supply power over eight periods, reference current included
  let idd = 1
  let qclk = 1
  meas tran idd avg i(vdd) from=1.28n to=3.84n
  meas tran qclk integ i(vclk) from=1.43n to=1.61n
  if idd > 0 or qclk > 0
    echo "power or clock charge measure failed"
    set ok = 0
  end

  if $ok > 0
    let clk_to_q_2mv_ps = 1e12*tcq
    let power_uw = -1e6*idd*$vddval
    let clk_cap_ff = -1e15*qclk/$vddval
    echo "clk_to_q_2mv_ps = $&clk_to_q_2mv_ps"
    echo "power_uw = $&power_uw"
    echo "clk_cap_ff = $&clk_cap_ff"
  end
end

if $ok > 0
  echo "slicer bench done"
else
  echo "slicer bench failed"
end
.endc
.end
