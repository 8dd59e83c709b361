switch pair device stress in the whole sampler
.param monitor=0
.param period=50n
.param fin=1meg
.param start=200n
.param largest_step=0.02n

.include fixture.spice
.include settled_start.spice
xdut inp inn outp outn clk monitor vcm ibias phi1 phi2 phi2e vdd 0 sampler

vsupply vdd 0 {vdd}
ireference vdd ibias 10u
vclock clocksource 0 pulse(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period})
vinp inpsource 0 sin(0.9 0.25 {fin})
vinn innsource 0 sin(0.9 -0.25 {fin})

.options klu
.tran {largest_step} {start+1/fin}
.control
save v(vdd) v(phi1) v(xdut.xcore.phi1b) v(inp) v(inn) v(xdut.xcore.sp) v(xdut.xcore.sn)
+ v(xdut.xcore.xswitch.xleft_g) v(xdut.xcore.xswitch.xleft_t) v(xdut.xcore.xswitch.xleft_b)
+ v(xdut.xcore.xswitch.xleft_p) v(xdut.xcore.xswitch.xleft_d) v(xdut.xcore.xswitch.xleft_kick)
+ v(xdut.xcore.xswitch.xleft_late)
+ v(xdut.xcore.xswitch.xright_g) v(xdut.xcore.xswitch.xright_t) v(xdut.xcore.xswitch.xright_b)
+ v(xdut.xcore.xswitch.xright_p) v(xdut.xcore.xswitch.xright_d) v(xdut.xcore.xswitch.xright_kick)
+ v(xdut.xcore.xswitch.xright_late)
run
define mx(x, y) (x + y + abs(x - y))/2
* gate to body counts only in accumulation (pol 1 nmos, -1 pmos), since an inverted channel carries the rest
define st(d, g, s, b, pol) vecmax(mx(mx(mx(abs(d - s), abs(g - d)), mx(abs(g - s), abs(d - b))), mx(abs(s - b), pol*(b - g))))
define fw(d, s, b, pol) vecmax(mx(pol*(b - d), pol*(b - s)))
let s = vector(34)
let f = vector(34)
let zero = 0*v(vdd)
let phi1b = v(xdut.xcore.phi1b)
let i = v(inp)
let o = v(xdut.xcore.sp)
let g = v(xdut.xcore.xswitch.xleft_g)
let t = v(xdut.xcore.xswitch.xleft_t)
let b = v(xdut.xcore.xswitch.xleft_b)
let p = v(xdut.xcore.xswitch.xleft_p)
let d = v(xdut.xcore.xswitch.xleft_d)
let kick = v(xdut.xcore.xswitch.xleft_kick)
let late = v(xdut.xcore.xswitch.xleft_late)
let k = 0
while k < 2
  if k = 1
    let i = v(inn)
    let o = v(xdut.xcore.sn)
    let g = v(xdut.xcore.xswitch.xright_g)
    let t = v(xdut.xcore.xswitch.xright_t)
    let b = v(xdut.xcore.xswitch.xright_b)
    let p = v(xdut.xcore.xswitch.xright_p)
    let d = v(xdut.xcore.xswitch.xright_d)
    let kick = v(xdut.xcore.xswitch.xright_kick)
    let late = v(xdut.xcore.xswitch.xright_late)
  end
  let n = 17*k
  let s[n] = st(i, g, o, zero, 1)
  let f[n] = fw(i, o, zero, 1)
  let s[n+1] = st(i, g, b, zero, 1)
  let f[n+1] = fw(i, b, zero, 1)
  let s[n+2] = st(b, late, zero, zero, 1)
  let f[n+2] = fw(b, zero, zero, 1)
  let s[n+3] = st(g, v(vdd), d, d, 1)
  let f[n+3] = fw(g, d, d, 1)
  let s[n+4] = st(d, phi1b, zero, zero, 1)
  let f[n+4] = fw(d, zero, zero, 1)
  let s[n+5] = st(v(vdd), g, t, t, -1)
  let f[n+5] = fw(v(vdd), t, t, -1)
  let s[n+6] = st(g, p, t, t, -1)
  let f[n+6] = fw(g, t, t, -1)
  let s[n+7] = st(p, g, t, t, -1)
  let f[n+7] = fw(p, t, t, -1)
  let s[n+8] = st(p, phi1b, b, p, -1)
  let f[n+8] = fw(p, b, p, -1)
  let s[n+9] = st(d, phi1b, v(vdd), v(vdd), -1)
  let f[n+9] = fw(d, v(vdd), v(vdd), -1)
  let s[n+10] = st(p, v(phi1), v(vdd), v(vdd), -1)
  let f[n+10] = fw(p, v(vdd), v(vdd), -1)
  let s[n+11] = st(kick, v(phi1), zero, zero, 1)
  let f[n+11] = fw(kick, zero, zero, 1)
  let s[n+12] = st(kick, v(phi1), v(vdd), v(vdd), -1)
  let f[n+12] = fw(kick, v(vdd), v(vdd), -1)
  let s[n+13] = st(late, v(phi1), zero, zero, 1)
  let f[n+13] = fw(late, zero, zero, 1)
  let s[n+14] = st(late, v(phi1), v(vdd), v(vdd), -1)
  let f[n+14] = fw(late, v(vdd), v(vdd), -1)
  let s[n+15] = st(late, phi1b, late, v(vdd), -1)
  let f[n+15] = fw(late, late, v(vdd), -1)
  let s[n+16] = st(late, phi1b, late, zero, 1)
  let f[n+16] = fw(late, late, zero, 1)
  let k = k + 1
end
let stress_max_v = 0
let stress_device = 0
let well_forward_v = -10
let k = 0
while k < 34
  if s[k] > stress_max_v
    let stress_max_v = s[k]
    let stress_device = k + 1
  end
  if f[k] > well_forward_v
    let well_forward_v = f[k]
  end
  let k = k + 1
end
* stress_device: 1 to 17 left side, 18 to 34 right side, in the order
* mn7 mn4 mn8 mn5 mn6 mp5 mp2 mp1 mp4 mp3 mp6 kickn kickp laten latep latecancelp latecanceln
print stress_max_v stress_device well_forward_v
* cpu time of each run
shell ps --no-headers -C ngspice -o cputimes -o args
.endc
.end
