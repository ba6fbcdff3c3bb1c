vdtc: VDTC block; t_min_ns, UP/DN widths and their difference over dvin_mv, k_ns_per_mv, i_vin_ua, tail_vsd_v, idle glitches, reset with the tail starved
.include ../circuits/revdtc_vdtc.spice
.param vdd=1.8 vcm=0.6 dvin_mv=0 full=1 ibias_ua=1
* SUPPLY
Vvin vsrc 0 {vdd}
Rvin vsrc vin 0.5
* ammeter: the VDTC's own supply current
Vidut vin vdut 0
* PT LEG: replica of the bias block's own leg, 1 uA, decoupled
XMB pt pt vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibias pt 0 {ibias_ua*1u}
XCB pt vin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* CLOCK: 10 MHz, 100 ps edges, through 200 ohm; rises at 50, 150, 250, 350 ns
Vclk clks 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
Rclk clks clk 200
* INPUTS: preprocessing followers, about 10 kohm each
Vinp vps 0 {vcm+dvin_mv*0.5e-3}
Rinp vps vinp 10k
Vinn vns 0 {vcm-dvin_mv*0.5e-3}
Rinn vns vinn 10k
Xdut vdut 0 clk vinp vinn pt up dnb revdtc_vdtc
* LOADS: CP switch gates and 5 fF of wire each
XLU lud up 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rlu lud lus 10k
Vlu lus 0 0.3
Cwu up 0 5f
XLD ldd dnb vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rld ldd lds 10k
Vld lds 0 1.2
Cwd dnb 0 5f
.ic v(xdut.vtn)={vdd} v(xdut.vtp)={vdd}
* run mode: full=0 runs only 0 and +-2 mV (mismatch samples)
Vmode mode 0 {full}
Rmode mode 0 1meg
.save v(mode) v(clk) v(up) v(dnb) v(vdut) i(vidut) v(xdut.sn) v(xdut.sp) v(xdut.vtn) v(xdut.vtp) v(xdut.tail) v(xdut.rstb)
.control
set num_threads=1
set labels = ( z m2 p2 m20 m1 m0p5 p0p5 p1 p20 m100 p100 )
let i = 1
let md = 1
let upmax = 0
let dnmin = 2
foreach dv 0 -2 2 -20 -1 -0.5 0.5 1 20 -100 100
  set lab = $labels[$&i]
  if (md > 0.5) | (i < 4)
    alterparam dvin_mv = $dv
    reset
    tran 20p 455n 0 20p
    let md = v(mode)[0]
    * widths at VIN/2 in the last cycle (UP high, DNB low)
    let vh = v(vdut)/2
    let upl = v(up) gt vh
    let dnl = v(dnb) lt vh
    meas tran upw integ upl from=345n to=452n
    meas tran dnw integ dnl from=345n to=452n
    let upn = upw*1e9
    let dnn = dnw*1e9
    let dtn = upn - dnn
    set dt_$lab = "$&dtn"
    echo "up_ns_$lab = $&upn"
    echo "dn_ns_$lab = $&dnn"
    echo "dt_ns_$lab = $&dtn"
    * idle: CLK low and the reset after CLK rises, UP must stay low and DNB high
    meas tran ua max v(up) from=401n to=450n
    meas tran ub max v(up) from=340n to=355n
    meas tran da min v(dnb) from=401n to=450n
    meas tran db min v(dnb) from=340n to=355n
    let upmax = (upmax + ua)/2 + abs(upmax - ua)/2
    let upmax = (upmax + ub)/2 + abs(upmax - ub)/2
    let dnmin = (dnmin + da)/2 - abs(dnmin - da)/2
    let dnmin = (dnmin + db)/2 - abs(dnmin - db)/2
    if i = 1
      * zero input: first crossing, switching point, supply current, tail headroom
      let vhs = mean(v(vdut))/2
      meas tran tck when v(clk)=$&vhs rise=1 td=340n
      meas tran tsn when v(xdut.sn)=$&vhs rise=1 td=345n
      meas tran tsp when v(xdut.sp)=$&vhs rise=1 td=345n
      meas tran vtnx find v(xdut.vtn) when v(xdut.sn)=$&vhs rise=1 td=345n
      meas tran ivin avg i(vidut) from=350n to=450n
      meas tran vtl avg v(xdut.tail) from=350n to=450n
      meas tran vdl avg v(vdut) from=350n to=450n
      let tmin = ((tsn + tsp)/2 - abs(tsn - tsp)/2 - tck)*1e9
      let vsw = 2*vhs - vtnx
      let iua = ivin*1e6
      let vsd = vdl - vtl
      echo "t_min_ns = $&tmin"
      echo "vin_minus_vsw_v = $&vsw"
      echo "i_vin_ua = $&iua"
      echo "tail_vsd_v = $&vsd"
    end
  end
  let i = i + 1
end
let k = ($dt_p2 - $dt_m2)/4
let os = $dt_z/k
echo "k_ns_per_mv = $&k"
echo "offset_mv = $&os"
echo "up_idle_max_v = $&upmax"
echo "dnb_idle_min_v = $&dnmin"
if md > 0.5
  let sp = ($dt_p0p5 gt 0) - ($dt_p0p5 lt 0)
  let sm = ($dt_m0p5 gt 0) - ($dt_m0p5 lt 0)
  echo "sign_dt_p0p5 = $&sp"
  echo "sign_dt_m0p5 = $&sm"
end
* STARVED TAIL: IBIAS 0.1 uA, neither node crosses within a period, so every
* CLK rise finds both detectors reading high nodes; the reset must still last
* about 1 ns. RSTB low time at VIN/2 after each CLK rise, nodes at each rise.
alterparam dvin_mv = 0
alterparam ibias_ua = 0.1
reset
tran 20p 455n 0 20p
let vh = v(vdut)/2
let rstl = v(xdut.rstb) lt vh
let rmin = 100
let k = 0
foreach tr 50e-9 150e-9 250e-9 350e-9
  let t1 = $tr + 40e-9
  meas tran rw integ rstl from=$tr to=$&t1
  meas tran vtpr find v(xdut.vtp) at=$tr
  meas tran vtnr find v(xdut.vtn) at=$tr
  let rwn = rw*1e9
  let rmin = (rmin + rwn)/2 - abs(rmin - rwn)/2
  let k = k + 1
  echo "starved_reset_ns_$&k = $&rwn"
  echo "starved_vtp_at_rise_v_$&k = $&vtpr"
  echo "starved_vtn_at_rise_v_$&k = $&vtnr"
end
echo "starved_reset_min_ns = $&rmin"
.endc
.end
