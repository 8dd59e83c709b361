hold-phase loop gains by Middlebrook injection
.param monitor=0
* Only the pinned hold state is read. A 0.4 ns largest step in imaging mode, in place of 0.1 ns,
* gave the phase margins within 0.01 degree, the crossover within 0.06% and the loop gain at
* 10 kHz within 0.02 dB at ss_cold and ff_cold.
.param largest_step=0.4n
.param period={50n*(1+3*monitor)}
.param warmup=10

.include fixture.spice
xdut inp inn outp outn drivep driven clk monitor vcm ibias phi1 phi2 phi2e vdd 0 sampler_core

vsupply vdd 0 {vdd}
ireference vdd ibias 10u
* The clock stops low after the warm-up at 0 V, and the hold state is taken at its end. It
* then samples 0.5 V for three periods and stops again for the second hold state.
.param first={5n+(warmup+1)*period}
.param second={first+4*period}
vclock clocksource clocklater pulse(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period} {warmup})
vclocklater clocklater 0 pulse(0 {vdd} {first} 0.2n 0.2n {period/2-0.2n} {period} 3)
vinp inpsource 0 pwl(0 0.9 {first+1n} 0.9 {first+2n} 1.15)
vinn innsource 0 pwl(0 0.9 {first+1n} 0.9 {first+2n} 0.65)
* the two instants, carried into the control section as node voltages
vfirst firstinstant 0 {first}
vsecond secondinstant 0 {second}

* the common-mode loop started from its settled charge, as in settled_start.spice
vinitialize initialize 0 dc 0 pwl(0 1 1n 1 1.1n 0)
sinitialcontrol xdut.xota.cmc xdut.xota.vcmfb initialize 0 pin
sinitialp outp vcmsource initialize 0 pin
sinitialn outn vcmsource initialize 0 pin

* loop breaks between the amplifier outputs and their loads
vbreakp outp drivep dc 0 ac 0
vbreakn outn driven dc 0 ac 0
iinjectp 0 outp dc 0 ac 0
iinjectn 0 outn dc 0 ac 0

* The hold state floats at DC: each capacitor loop is pinned for .op by a source behind
* 1 GH, set from the transient. The inductors are open from 10 kHz up.
lpinp xdut.sp pinp 1g
vpinp pinp pinswitchp 0
spinp pinswitchp xdut.xp pinned 0 pin
lpinn xdut.sn pinn 1g
vpinn pinn pinswitchn 0
spinn pinswitchn xdut.xn pinned 0 pin
lpincontrol outp pincontrol 1g
vpincontrol pincontrol pinswitchcontrol 0
spincontrol pinswitchcontrol xdut.xota.cmc pinned 0 pin
* the pins stay open through the transient, which they would slow down
vpinned pinned 0 0
.model pin sw vt=0.5 vh=0.1 ron=1 roff=1e15

.tran {largest_step} {second+1n}
.control
* Results are kept in variables, because each analysis opens a plot of its own. alter takes
* one parameter a line: a second one on the same line is ignored.
set units=degrees
set dm_margin = 360
set cm_margin = 360
set dm_crossover = 0
set dm_loop_low = 0
set dm_crossover_middle = 0
set in_delta = 0
set out_delta = 0
save outp outn xdut.sp xdut.xp xdut.sn xdut.xn xdut.xota.cmc firstinstant secondinstant
run
set tran = $curplot
let instants = vector(2)
let instants[0] = v(firstinstant)[0]
let instants[1] = v(secondinstant)[0]
let csp = vector(2)
let csn = vector(2)
let cmfb = vector(2)
let in_tran = vector(2)
let out_tran = vector(2)
let index = 0
while index < 2
  let instant = instants[index]
  meas tran sp find v(xdut.sp) at=$&instant
  meas tran xp find v(xdut.xp) at=$&instant
  meas tran sn find v(xdut.sn) at=$&instant
  meas tran xn find v(xdut.xn) at=$&instant
  meas tran cmc find v(xdut.xota.cmc) at=$&instant
  meas tran top find v(outp) at=$&instant
  meas tran bottom find v(outn) at=$&instant
  let csp[index] = sp - xp
  let csn[index] = sn - xn
  let cmfb[index] = top - cmc
  let in_tran[index] = (xp + xn)/2
  let out_tran[index] = (top + bottom)/2
  let index = index + 1
end
save all
set index = 0
foreach level 0 0.5
  let csp_now = {$tran}.csp[$index]
  let csn_now = {$tran}.csn[$index]
  let cmfb_now = {$tran}.cmfb[$index]
  let in_tran_now = {$tran}.in_tran[$index]
  let out_tran_now = {$tran}.out_tran[$index]
  set in_tran = $&in_tran_now
  set out_tran = $&out_tran_now
  alter vpinp dc=$&csp_now
  alter vpinn dc=$&csn_now
  alter vpincontrol dc=$&cmfb_now
  alter vpinned dc=1
  op
  let in_delta = 1000*abs((v(xdut.xp) + v(xdut.xn))/2 - $in_tran)
  let out_delta = 1000*abs((v(outp) + v(outn))/2 - $out_tran)
  if in_delta > $in_delta
    set in_delta = $&in_delta
  end
  if out_delta > $out_delta
    set out_delta = $&out_delta
  end

  foreach mode 0 1
    alter vbreakp acmag=0.5
    alter vbreakp acphase=0
    alter iinjectp acmag=0
    alter iinjectn acmag=0
    if $mode = 0
      alter vbreakn acmag=0.5
      alter vbreakn acphase=180
    else
      alter vbreakn acmag=0.5
      alter vbreakn acphase=0
    end
    ac dec 20 10k 10g
    if $mode = 0
      let voltage_ratio = -(v(drivep) - v(driven))/(v(outp) - v(outn))
    else
      let voltage_ratio = -(v(drivep) + v(driven))/(v(outp) + v(outn))
    end
    set injected = $curplot

    alter vbreakp acmag=0
    alter vbreakn acmag=0
    alter iinjectp acmag=0.5
    alter iinjectp acphase=0
    if $mode = 0
      alter iinjectn acmag=0.5
      alter iinjectn acphase=180
    else
      alter iinjectn acmag=0.5
      alter iinjectn acphase=0
    end
    ac dec 20 10k 10g
    if $mode = 0
      let driven_current = i(vbreakp) - i(vbreakn)
    else
      let driven_current = i(vbreakp) + i(vbreakn)
    end
    let ratio_i = driven_current/(1 - driven_current)
    let ratio_v = {$injected}.voltage_ratio
    let loop = (ratio_v*ratio_i - 1)/(ratio_v + ratio_i + 2)
    let loop_db = db(loop)
    let loop_phase = cph(loop)
    meas ac crossover when loop_db=0 fall=1
    meas ac phase find loop_phase at=crossover
    let margin = 180 + phase
    let crossover_mhz = crossover/1e6
    if $mode = 0 & $level = 0
      let loop_low_db = loop_db[0]
      set dm_loop_low = $&loop_low_db
      set dm_crossover_middle = $&crossover_mhz
    end
    if $mode = 0
      if margin < $dm_margin
        set dm_margin = $&margin
        set dm_crossover = $&crossover_mhz
      end
    else
      if margin < $cm_margin
        set cm_margin = $&margin
      end
    end
  end
  let index = $index + 1
  set index = $&index
end
echo "dm_phase_margin_deg = $dm_margin"
echo "dm_crossover_mhz = $dm_crossover"
echo "dm_loop_10k_db = $dm_loop_low"
echo "dm_crossover_middle_mhz = $dm_crossover_middle"
echo "cm_phase_margin_deg = $cm_margin"
echo "op_cm_in_delta_mv = $in_delta"
echo "op_cm_out_delta_mv = $out_delta"
* cpu time of each run
shell ps --no-headers -C ngspice -o cputimes -o args
.endc
.end
