input switch resistance and boost
.include ../circuit/switch_pair.spice
.param lev=0.9
.param dv=0.01
vsup vdd 0 {vdd}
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
.control
save v(vdd) v(sp) v(sn) v(inp) v(inn) i(vsp) i(vsn) v(phi1) v(xdut.xleft.g) v(xdut.xright.g)
let levels = vector(5)*0.125+0.65
let ronmax = 0
let ronmin = 1e9
let boostmin = 10
let toff = 0
let k = 0
while k < 5
  let l = levels[k]
  alterparam lev = $&l
  reset
  tran 0.02n 80n
  let vddv = v(vdd)[0]
  meas tran ipos find i(vsp) at=78.5n
  meas tran ineg find i(vsn) at=78.5n
  meas tran vpos find v(inp) at=78.5n
  meas tran vneg find v(inn) at=78.5n
  meas tran vouta find v(sp) at=78.5n
  meas tran voutb find v(sn) at=78.5n
  let rpos = (vouta - vpos)/abs(ipos)
  let rneg = (voutb - vneg)/abs(ineg)
  echo level $&l ron $&rpos $&rneg
  let win = (time gt 57n) & (time lt 78.5n)
  let gpos = v(xdut.xleft.g) - v(inp) + 10*(1 - win)
  let gneg = v(xdut.xright.g) - v(inn) + 10*(1 - win)
  let b = vecmin(gpos)
  if vecmin(gneg) < b
    let b = vecmin(gneg)
  end
  if b < boostmin
    let boostmin = b
  end
  if rpos > ronmax
    let ronmax = rpos
  end
  if rneg > ronmax
    let ronmax = rneg
  end
  if rpos < ronmin
    let ronmin = rpos
  end
  if rneg < ronmin
    let ronmin = rneg
  end
  meas tran tfall when v(phi1)=$&vddv/2 fall=1
  meas tran tgoff when v(xdut.xleft.g)=0.3 fall=1
  if (tgoff - tfall) > toff
    let toff = tgoff - tfall
  end
  let k = k + 1
end
let ron_max_ohm = ronmax
let ron_min_ohm = ronmin
let ron_variation_pct = 100*(ronmax/ronmin - 1)
let boost_min_v_per_v = boostmin/vddv
let turn_off_ns = toff*1e9
print ron_max_ohm ron_min_ohm ron_variation_pct boost_min_v_per_v turn_off_ns
* cpu time of each run
shell ps --no-headers -C ngspice -o cputimes -o args
.endc
.end
