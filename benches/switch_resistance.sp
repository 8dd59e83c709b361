input switch resistance against the input, improved and conventional
.include ../circuit/switch_pair.spice
.include ../circuit/conventional_switch_reference.spice
.param lev=0.9
.param dv=0.01
vsup vdd 0 {vdd}

* improved pair
vck1 ck1 0 pulse(0 {vdd} 5n 0.2n 0.2n 24n 50n)
vck1b ck1b 0 pulse({vdd} 0 5n 0.2n 0.2n 24n 50n)
rck1 ck1 phi1 50
rck1b ck1b phi1b 50
vinp inps 0 {lev}
vinn inns 0 {lev}
rinp inps inp 50
rinn inns inn 50
* ideal sources on the outputs force dv across each switch
vsp sp 0 {lev+dv}
vsn sn 0 {lev+dv}
xdut inp inn sp sn phi1 phi1b vdd 0 switch_pair

* conventional pair, with its own clock and input sources
vcck1 cck1 0 pulse(0 {vdd} 5n 0.2n 0.2n 24n 50n)
vcck1b cck1b 0 pulse({vdd} 0 5n 0.2n 0.2n 24n 50n)
rcck1 cck1 cphi1 50
rcck1b cck1b cphi1b 50
vcinp cinps 0 {lev}
vcinn cinns 0 {lev}
rcinp cinps cinp 50
rcinn cinns cinn 50
vcsp csp 0 {lev+dv}
vcsn csn 0 {lev+dv}
xref cinp cinn csp csn cphi1 cphi1b vdd 0 conventional_pair

.control
save v(sp) v(sn) v(inp) v(inn) i(vsp) i(vsn) v(csp) v(csn) v(cinp) v(cinn) i(vcsp) i(vcsn)
let ron = vector(15)
let cron = vector(15)
let k = 0
* Each figure is the larger of the two sides, read 23.5 ns into the first on phase, which gives
* the second one's within 0.001 ohm, since the operating point charges the boost capacitors as
* each off phase does. The names start with a letter, since ngspice keeps the quotes of a quoted
* list. No inner node is read, so the model bench can run the deck on the extraction without
* signoff's renaming.
foreach name ron_0v55_ohm ron_0v60_ohm ron_0v65_ohm ron_0v70_ohm ron_0v75_ohm ron_0v80_ohm ron_0v85_ohm ron_0v90_ohm ron_0v95_ohm ron_1v00_ohm ron_1v05_ohm ron_1v10_ohm ron_1v15_ohm ron_1v20_ohm ron_1v25_ohm
  let l = 0.55 + 0.05*k
  alterparam lev = $&l
  reset
  tran 0.02n 30n
  meas tran ipos find i(vsp) at=28.5n
  meas tran ineg find i(vsn) at=28.5n
  meas tran vpos find v(inp) at=28.5n
  meas tran vneg find v(inn) at=28.5n
  meas tran opos find v(sp) at=28.5n
  meas tran oneg find v(sn) at=28.5n
  meas tran cipos find i(vcsp) at=28.5n
  meas tran cineg find i(vcsn) at=28.5n
  meas tran cvpos find v(cinp) at=28.5n
  meas tran cvneg find v(cinn) at=28.5n
  meas tran copos find v(csp) at=28.5n
  meas tran coneg find v(csn) at=28.5n
  let rpos = (opos - vpos)/abs(ipos)
  let rneg = (oneg - vneg)/abs(ineg)
  let crpos = (copos - cvpos)/abs(cipos)
  let crneg = (coneg - cvneg)/abs(cineg)
  let r = rpos
  if rneg > r
    let r = rneg
  end
  let cr = crpos
  if crneg > cr
    let cr = crneg
  end
  let ron[k] = r
  let cron[k] = cr
  echo $name = $&r
  echo conventional_$name = $&cr
  let k = k + 1
end
let ron_spread_pct = 100*(vecmax(ron)/vecmin(ron) - 1)
let conventional_ron_spread_pct = 100*(vecmax(cron)/vecmin(cron) - 1)
print ron_spread_pct conventional_ron_spread_pct
* cpu time of each run
shell ps --no-headers -C ngspice -o cputimes -o args
.endc
.end
