amplifier gain, static transfer and slew in the hold state
.param monitor=0
.param period={50n*(1+3*monitor)}
.param warmup=6
.param dwell=3
.param start={5n+warmup*period}
.param step={dwell*period}

.include fixture.spice
* At the default reltol the common mode held on the floating control node wandered by 1.4 mV
* between mirrored levels; at 1e-4 it agrees to 0.01 mV.
.options reltol=1e-4
xdut inp inn outp outn drivep driven clk monitor vcm ibias phi1 phi2 phi2e vdd 0 sampler_core

vsupply vdd 0 {vdd}
ireference vdd ibias 10u
vclock clocksource 0 pulse(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period})

* The input steps through the seven levels in the middle of a hold. Each level is read 0.2 ns
* before phi2e falls at the end of the last hold of its dwell, ahead of the next stage's kick.
.param l1=-0.5 l2=-0.45 l3=-0.25 l4=0 l5=0.25 l6=0.45 l7=0.5
.param edge={start-period/4}
vlevel level 0 pwl(0 {l1} {edge} {l1} {edge+1n} {l2} {edge+step} {l2} {edge+step+1n} {l3}
+ {edge+2*step} {l3} {edge+2*step+1n} {l4} {edge+3*step} {l4} {edge+3*step+1n} {l5}
+ {edge+4*step} {l5} {edge+4*step+1n} {l6} {edge+5*step} {l6} {edge+5*step+1n} {l7})
binp inpsource 0 v = 0.9 + v(level)/2
binn innsource 0 v = 0.9 - v(level)/2
* timing for the control section, which cannot read parameters
vstart timestart 0 {start}
vstep timestep 0 {step}
vperiod timeperiod 0 {period}

* the common-mode loop started from its settled charge, as in settled_start.spice
vinitialize initialize 0 dc 0 pwl(0 1 1n 1 1.1n 0)
sinitialcontrol xdut.xota.cmc xdut.xota.vcmfb initialize 0 pin
sinitialp outp vcmsource initialize 0 pin
sinitialn outn vcmsource initialize 0 pin

* differential test signal in series with the amplifier outputs
vexcite excite 0 dc 0 ac 1
eexcitep outp drivep excite 0 0.5
eexciten outn driven excite 0 -0.5

* The hold state floats at DC: each sampling capacitor is pinned for .op by a source behind
* 1 GH, set from the transient. The common-mode control node is pinned to the output average
* plus a stiff correction towards the common mode held at the end of the hold, so that the
* operating point has the held common mode and its pin does not answer a differential signal.
* The correction is bounded to 0.3 V: unbounded, it let the operating point at 1.98 V settle with
* the outputs' common mode 0.9 V off and the control node some 90 V away, far outside the models.
lpinp xdut.sp pinp 1g
vpinp pinp pinswitchp 0
spinp pinswitchp xdut.xp pinned 0 pin
lpinn xdut.sn pinn 1g
vpinn pinn pinswitchn 0
spinn pinswitchn xdut.xn pinned 0 pin
baverage average 0 v = (v(outp) + v(outn))/2
vheldcommon heldcommon 0 0.9
bcontrol control 0 v = v(average) + 0.3*tanh(333*(v(average) - v(heldcommon)))
lpincontrol control pincontrol 1g
vpincontrol pincontrol pinswitchcontrol 0
spincontrol pinswitchcontrol xdut.xota.cmc pinned 0 pin
* the pins stay open through the transient
vpinned pinned 0 0
.model pin sw vt=0.5 vh=0.1 ron=1 roff=1e15

* A largest step of a hundredth of a period gives the gains of a five times smaller one within
* 0.001 dB and the slew within 1%.
.tran {period/100} {start+6*step+period/4}
.control
set names = ( "0v65" "0v675" "0v775" "0v9" "1v025" "1v125" "1v15" )
save outp outn drivep driven xdut.xp xdut.xn xdut.sp xdut.sn xdut.xota.cmc average level timestart
+ timestep timeperiod phi2e vdd
run
set tran = $curplot
let start = v(timestart)[0]
let step = v(timestep)[0]
let period = v(timeperiod)[0]
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn))/2
let slope = abs(deriv(vd))/1e6
let pin_p = vector(7)
let pin_n = vector(7)
let pin_control = vector(7)
let held = vector(7)
let common = vector(7)
let index = 0
let middle = v(vdd)[0]/2
foreach name $names
  let edge_search = start + index*step - period/4
  meas tran edge when v(phi2e)=$&middle fall=1 td=$&edge_search
  let instant = edge - 0.2n
  meas tran sp find v(xdut.sp) at=$&instant
  meas tran xp find v(xdut.xp) at=$&instant
  meas tran sn find v(xdut.sn) at=$&instant
  meas tran xn find v(xdut.xn) at=$&instant
  meas tran cmc find v(xdut.xota.cmc) at=$&instant
  meas tran mean find v(average) at=$&instant
  meas tran level_held find vd at=$&instant
  meas tran level_common find vc at=$&instant
  let sampled = instant - period/2
  meas tran level_input find v(level) at=$&sampled
  let held_error = 1e6*(level_held - level_input)
  echo "held_error_{$name}_uv = $&held_error"
  let pin_p[index] = sp - xp
  let pin_n[index] = sn - xn
  let pin_control[index] = mean - cmc
  let held[index] = level_held
  let common[index] = level_common
  let index = index + 1
end

* Full-scale hold steps: the slope of the differential output where it crosses half the held
* level. The charge sharing at the flip covers only the first fifth of the step.
let hold = start - period/2
let half = 0.5*held[0]
meas tran fall_half when vd=$&half cross=1 td=$&hold
meas tran slew_fall find slope at=$&fall_half
let hold = start + 6*step - period/2
let half = 0.5*held[6]
meas tran rise_half when vd=$&half cross=1 td=$&hold
meas tran slew_rise find slope at=$&rise_half
let slew = slew_fall
if slew_rise < slew
  let slew = slew_rise
end
echo "slew_fall_vus = $&slew_fall"
echo "slew_rise_vus = $&slew_rise"
echo "slew_vus = $&slew"

* Per level: the held differential output and its common mode at the end of the hold (and the
* held output less the level sampled half a period before, in microvolts, where the model
* reads the static transfer); the
* amplifier's static transfer from the pinned operating point, output_*_v against input_*_uv
* (v(xp) - v(xn), which the amplifier inverts); and its gain from the differential output and
* input at 100 Hz, where the pins are open, well below the dominant pole. pin_check_db compares
* that gain with .tf at DC, where the pins hold the loop.
* The test source in series with the outputs shifts the ratio by about the load's admittance
* over the output's, 0.1% at 100 Hz but of order one near the pole, so the bench prints no
* bandwidth; the hold loop's crossover is the stability bench's. op_dm_out_delta_mv is how far
* the end of the hold lies from the settled output.
save all
set common_delta = 0
set output_delta = 0
set check_delta = 0
set index = 0
foreach name $names
  let pin_p_now = {$tran}.pin_p[$index]
  let pin_n_now = {$tran}.pin_n[$index]
  let pin_control_now = {$tran}.pin_control[$index]
  let common_now = {$tran}.common[$index]
  alter vpinp dc=$&pin_p_now
  alter vpinn dc=$&pin_n_now
  alter vpincontrol dc=$&pin_control_now
  alter vheldcommon dc=$&common_now
  alter vpinned dc=1
  op
  let held = {$tran}.held[$index]
  let common = {$tran}.common[$index]
  let output = v(drivep) - v(driven)
  let input = 1e6*(v(xdut.xp) - v(xdut.xn))
  let output_delta = 1000*abs(output - held)
  let common_delta = 1000*abs((v(outp) + v(outn))/2 - common)
  echo "held_{$name}_v = $&held"
  echo "common_{$name}_v = $&common"
  echo "output_{$name}_v = $&output"
  echo "input_{$name}_uv = $&input"
  if output_delta > $output_delta
    set output_delta = $&output_delta
  end
  if common_delta > $common_delta
    set common_delta = $&common_delta
  end
  tf v(drivep, driven) vexcite
  set tf_out = $&transfer_function
  tf v(xdut.xp, xdut.xn) vexcite
  set tf_input = $&transfer_function
  ac lin 1 100 100
  let a = mag((v(drivep) - v(driven))/(v(xdut.xp) - v(xdut.xn)))
  let g0 = db(a)
  echo "gain_{$name}_db = $&g0"
  let check_delta = abs(g0 - db(abs(($tf_out)/($tf_input))))
  if check_delta > $check_delta
    set check_delta = $&check_delta
  end
  let index = $index + 1
  set index = $&index
end
echo "op_dm_out_delta_mv = $output_delta"
echo "op_cm_out_delta_mv = $common_delta"
echo "pin_check_db = $check_delta"
* cpu time of each run
shell ps --no-headers -C ngspice -o cputimes -o args
.endc
.end
