* Slicer bench
* X1 is a data slicer and Xe the error slicer (trimpair=4, trimload=1.25). Each has its own
* supply, reference, clock source, trim code and input, so that both run in every transient.
.param code=128 mode=0 vlo=-0.4 vhi=0.4 vcm=0.45
.param codee=128 vloe=-0.7 vhie=0.7

* trim code bits
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)} b7={floor(code/128)-2*floor(code/256)}
.param e0={floor(codee/1)-2*floor(codee/2)} e1={floor(codee/2)-2*floor(codee/4)}
.param e2={floor(codee/4)-2*floor(codee/8)} e3={floor(codee/8)-2*floor(codee/16)}
.param e4={floor(codee/16)-2*floor(codee/32)} e5={floor(codee/32)-2*floor(codee/64)}
.param e6={floor(codee/64)-2*floor(codee/128)} e7={floor(codee/128)-2*floor(codee/256)}

* supplies and references
Vdd vdd 0 {vdd}
Iib vdd ib 20u
Vdde vdde 0 {vdd}
Iibe vdde ibe 20u

* trim codes
Vt0 t0 0 {b0*vdd}
Vt1 t1 0 {b1*vdd}
Vt2 t2 0 {b2*vdd}
Vt3 t3 0 {b3*vdd}
Vt4 t4 0 {b4*vdd}
Vt5 t5 0 {b5*vdd}
Vt6 t6 0 {b6*vdd}
Vt7 t7 0 {b7*vdd}
Vte0 te0 0 {e0*vdd}
Vte1 te1 0 {e1*vdd}
Vte2 te2 0 {e2*vdd}
Vte3 te3 0 {e3*vdd}
Vte4 te4 0 {e4*vdd}
Vte5 te5 0 {e5*vdd}
Vte6 te6 0 {e6*vdd}
Vte7 te7 0 {e7*vdd}

* clocks, rising 50% at 160 ps + k x 320 ps
Vclk clks 0 PULSE(0 {vdd} 150p 20p 20p 140p 320p)
Rclk clks clk 50
Vclke clkse 0 PULSE(0 {vdd} 150p 20p 20p 140p 320p)
Rclke clkse clke 50

* In mode 0 each differential input ramps from its vlo to its vhi between 1.6 ns and 14.4 ns.
* In mode 1 it alternates between them on successive clock edges, switching mid-precharge.
Vramp ramp 0 PWL(0 {vlo} 1.6n {vlo} 14.4n {vhi})
Valt alt 0 PULSE({vlo} {vhi} 397.5p 5p 5p 315p 640p)
Bip ips 0 V={vcm + 0.5*((1-mode)*v(ramp) + mode*v(alt))}
Bin ins 0 V={vcm - 0.5*((1-mode)*v(ramp) + mode*v(alt))}
Rip ips inp 100
Rin ins inn 100
Vrampe rampe 0 PWL(0 {vloe} 1.6n {vloe} 14.4n {vhie})
Valte alte 0 PULSE({vloe} {vhie} 397.5p 5p 5p 315p 640p)
Bipe ipse 0 V={vcm + 0.5*((1-mode)*v(rampe) + mode*v(alte))}
Bine inse 0 V={vcm - 0.5*((1-mode)*v(rampe) + mode*v(alte))}
Ripe ipse inpe 100
Rine inse inne 100

* slicers and their loads
X1 inp inn clk t0 t1 t2 t3 t4 t5 t6 t7 q vdd 0 ib slicer
Cq q 0 2f
Xe inpe inne clke te0 te1 te2 te3 te4 te5 te6 te7 qe vdde 0 ibe slicer trimpair=4 trimload=1.25
Cqe qe 0 2f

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

* Find the threshold of both slicers at each code, a coarse ramp then a fine one. The error
* slicer's coarse ramp spans 1.4 V, 35 mV a clock edge, so its fine window is wider.
foreach code 128 96 160 0 255
  set lo = -0.4
  set hi = 0.4
  set loe = -0.7
  set hie = 0.7
  foreach pass 0 1
    if $ok > 0
      alterparam code = $code
      alterparam codee = $code
      alterparam mode = 0
      alterparam vlo = $lo
      alterparam vhi = $hi
      alterparam vloe = $loe
      alterparam vhie = $hie
      reset
      tran 1p 15n
      let tq = -1
      let tqe = -1
      meas tran tq when v(q)=$hv rise=1 td=1.6n
      meas tran tqe when v(qe)=$hv rise=1 td=1.6n
      let kedge = floor((tq - 160p)/320p)
      let tedge = 160p + kedge*320p
      let slope = ($hi - $lo)/12.8n
      let vth = $lo + slope*(tedge - 1.6n) - 0.5*slope*320p
      let kedgee = floor((tqe - 160p)/320p)
      let tedgee = 160p + kedgee*320p
      let slopee = ($hie - $loe)/12.8n
      let vthe = $loe + slopee*(tedgee - 1.6n) - 0.5*slopee*320p
      if tq < 0 or tqe < 0
        echo "threshold search failed at code $code: q or qe never rose"
        set ok = 0
      end
      if tedge < 1.92n or tedgee < 1.92n
        echo "threshold search failed at code $code: q or qe rose at the ramp start"
        set ok = 0
      end
      echo "code $code pass $pass threshold $&vth V, error slicer $&vthe V"
      let lov = vth - 0.015
      let hiv = vth + 0.015
      set lo = "$&lov"
      set hi = "$&hiv"
      set th$code = "$&vth"
      let lov = vthe - 0.04
      let hiv = vthe + 0.04
      set loe = "$&lov"
      set hie = "$&hiv"
      set the$code = "$&vthe"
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
  let e_offset_mv = 1000*$the128
  let e_step_mv = 1000*($the160 - $the96)/64
  let e_range_lo_mv = 1000*$the0
  let e_range_hi_mv = 1000*$the255
  echo "e_offset_mv = $&e_offset_mv"
  echo "e_step_mv = $&e_step_mv"
  echo "e_range_lo_mv = $&e_range_lo_mv"
  echo "e_range_hi_mv = $&e_range_hi_mv"
end

* clock to q, 2 mV either side of each slicer's code-128 threshold
if $ok > 0
  let lov = $th128 + 0.002
  let hiv = $th128 - 0.002
  let love = $the128 + 0.002
  let hive = $the128 - 0.002
  alterparam code = 128
  alterparam codee = 128
  alterparam mode = 1
  alterparam vlo = $&lov
  alterparam vhi = $&hiv
  alterparam vloe = $&love
  alterparam vhie = $&hive
  reset
  tran 1p 5.44n
  foreach name q qe
    let tcq = 0
    let krlast = -1
    foreach n 3 4 5 6 7
      let tr = -1
      let tf = -1
      meas tran tr when v($name)=$hv rise=$n
      meas tran tf when v($name)=$hv fall=$n
      if tr < 0 or tf < 0
        echo "clock to q failed: $name does not toggle"
        set ok = 0
      end

      * check that q rises after every even edge and falls after every odd one
      let kr = floor((tr - 160p)/320p)
      let kf = floor((tf - 160p)/320p)
      let krodd = kr - 2*floor(kr/2)
      if krodd > 0 or abs(kf - kr) > 1 or (krlast >= 0 and kr - krlast > 2)
        echo "clock to q failed: a 2 mV decision of $name was wrong"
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
    set tcq_$name = "$&tcq"
  end

  * supply power over eight periods, reference current included
  let idd = 1
  let qclk = 1
  let idde = 1
  let qclke = 1
  meas tran idd avg i(vdd) from=1.28n to=3.84n
  meas tran qclk integ i(vclk) from=1.43n to=1.61n
  meas tran idde avg i(vdde) from=1.28n to=3.84n
  meas tran qclke integ i(vclke) from=1.43n to=1.61n
  if idd > 0 or qclk > 0 or idde > 0 or qclke > 0
    echo "power or clock charge measure failed"
    set ok = 0
  end

  if $ok > 0
    let clk_to_q_2mv_ps = 1e12*$tcq_q
    let power_uw = -1e6*idd*$vddval
    let clk_cap_ff = -1e15*qclk/$vddval
    echo "clk_to_q_2mv_ps = $&clk_to_q_2mv_ps"
    echo "power_uw = $&power_uw"
    echo "clk_cap_ff = $&clk_cap_ff"
    let e_clk_to_q_2mv_ps = 1e12*$tcq_qe
    let e_power_uw = -1e6*idde*$vddval
    let e_clk_cap_ff = -1e15*qclke/$vddval
    echo "e_clk_to_q_2mv_ps = $&e_clk_to_q_2mv_ps"
    echo "e_power_uw = $&e_power_uw"
    echo "e_clk_cap_ff = $&e_clk_cap_ff"
  end
end

if $ok > 0
  echo "slicer bench done"
else
  echo "slicer bench failed"
end
.endc
.end
