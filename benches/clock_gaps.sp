clock generator phase gaps at 20 MS/s
.include ../circuit/clock_generator.spice
vsup vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clks clk 50
xdut clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 clock_generator
* estimated loads of the blocks
cphi1 phi1 0 60f
cphi1b phi1b 0 210f
cphi1e phi1e 0 150f
cphi1eb phi1eb 0 520f
cphi2 phi2 0 140f
cphi2b phi2b 0 525f
cphi2e phi2e 0 40f
cphi2eb phi2eb 0 10f
.save v(vdd) v(phi1) v(phi1b) v(phi1e) v(phi1eb) v(phi2) v(phi2b) v(phi2e) v(phi2eb)
.control
* the second period's edges, which the third repeats within 0.1 ps at ss_hot
tran 5p 110n 0 5p
let supply = v(vdd)[0]
let half = supply/2
let low = supply*0.1
let high = supply*0.9
set half = $&half
set low = $&low
set high = $&high
* clk falls at 75 ns: phase 1 opens, phase 2 closes
meas tran t1ef when v(phi1e)=$half fall=1 td=70n
meas tran t1ebr when v(phi1eb)=$half rise=1 td=70n
meas tran t1f when v(phi1)=$half fall=1 td=70n
meas tran t1br when v(phi1b)=$half rise=1 td=70n
meas tran t2r when v(phi2)=$half rise=1 td=70n
meas tran t2bf when v(phi2b)=$half fall=1 td=70n
meas tran t2er when v(phi2e)=$half rise=1 td=70n
meas tran t2ebf when v(phi2eb)=$half fall=1 td=70n
* clk rises at 100 ns: phase 2 opens, phase 1 closes
meas tran t2ef when v(phi2e)=$half fall=1 td=95n
meas tran t2ebr when v(phi2eb)=$half rise=1 td=95n
meas tran t2f when v(phi2)=$half fall=1 td=95n
meas tran t2br when v(phi2b)=$half rise=1 td=95n
meas tran t1r when v(phi1)=$half rise=1 td=95n
meas tran t1bf when v(phi1b)=$half fall=1 td=95n
meas tran t1er when v(phi1e)=$half rise=1 td=95n
meas tran t1ebf when v(phi1eb)=$half fall=1 td=95n
* edges, 10 to 90 percent
meas tran r1 trig v(phi1) val=$low rise=1 td=95n targ v(phi1) val=$high rise=1 td=95n
meas tran f1 trig v(phi1) val=$high fall=1 td=70n targ v(phi1) val=$low fall=1 td=70n
meas tran r1b trig v(phi1b) val=$low rise=1 td=70n targ v(phi1b) val=$high rise=1 td=70n
meas tran f1b trig v(phi1b) val=$high fall=1 td=95n targ v(phi1b) val=$low fall=1 td=95n
meas tran r1e trig v(phi1e) val=$low rise=1 td=95n targ v(phi1e) val=$high rise=1 td=95n
meas tran f1e trig v(phi1e) val=$high fall=1 td=70n targ v(phi1e) val=$low fall=1 td=70n
meas tran r1eb trig v(phi1eb) val=$low rise=1 td=70n targ v(phi1eb) val=$high rise=1 td=70n
meas tran f1eb trig v(phi1eb) val=$high fall=1 td=95n targ v(phi1eb) val=$low fall=1 td=95n
meas tran r2 trig v(phi2) val=$low rise=1 td=70n targ v(phi2) val=$high rise=1 td=70n
meas tran f2 trig v(phi2) val=$high fall=1 td=95n targ v(phi2) val=$low fall=1 td=95n
meas tran r2b trig v(phi2b) val=$low rise=1 td=95n targ v(phi2b) val=$high rise=1 td=95n
meas tran f2b trig v(phi2b) val=$high fall=1 td=70n targ v(phi2b) val=$low fall=1 td=70n
meas tran r2e trig v(phi2e) val=$low rise=1 td=70n targ v(phi2e) val=$high rise=1 td=70n
meas tran f2e trig v(phi2e) val=$high fall=1 td=95n targ v(phi2e) val=$low fall=1 td=95n
meas tran r2eb trig v(phi2eb) val=$low rise=1 td=95n targ v(phi2eb) val=$high rise=1 td=95n
meas tran f2eb trig v(phi2eb) val=$high fall=1 td=70n targ v(phi2eb) val=$low fall=1 td=70n
* a transmission gate is open until both of its gates have crossed
let pick = vector(2)
let pick[0] = t1ef
let pick[1] = t1ebr
let early1_off = vecmax(pick)
let pick[0] = t1f
let pick[1] = t1br
let main1_off = vecmin(pick)
let main1_last = vecmax(pick)
let pick[0] = t2r
let pick[1] = t2bf
let main2_on = vecmin(pick)
let pick[0] = t2ef
let pick[1] = t2ebr
let early2_off = vecmax(pick)
let pick[0] = t2f
let pick[1] = t2br
let main2_off = vecmin(pick)
let main2_last = vecmax(pick)
let pick4 = vector(4)
let pick4[0] = t1r
let pick4[1] = t1bf
let pick4[2] = t1er
let pick4[3] = t1ebf
let phase1_on = vecmin(pick4)
let g1e = (main1_off - early1_off)*1e9
let g12 = (main2_on - main1_last)*1e9
let g2e = (main2_off - early2_off)*1e9
let g21 = (phase1_on - main2_last)*1e9
* complement skew, for reference
let skew = vector(8)
let skew[0] = abs(t1f - t1br)
let skew[1] = abs(t1r - t1bf)
let skew[2] = abs(t1ef - t1ebr)
let skew[3] = abs(t1er - t1ebf)
let skew[4] = abs(t2r - t2bf)
let skew[5] = abs(t2f - t2br)
let skew[6] = abs(t2ef - t2ebr)
let skew[7] = abs(t2er - t2ebf)
let skew_max = vecmax(skew)*1e9
let edges = vector(16)
let edges[0] = r1
let edges[1] = f1
let edges[2] = r1b
let edges[3] = f1b
let edges[4] = r1e
let edges[5] = f1e
let edges[6] = r1eb
let edges[7] = f1eb
let edges[8] = r2
let edges[9] = f2
let edges[10] = r2b
let edges[11] = f2b
let edges[12] = r2e
let edges[13] = f2e
let edges[14] = r2eb
let edges[15] = f2eb
let slowest = vecmax(edges)*1e9
let hold = (t2f - t2r)*1e9
echo "gap_phi1e_phi1_ns = $&g1e"
echo "gap_phi1_phi2_ns = $&g12"
echo "gap_phi2e_phi2_ns = $&g2e"
echo "gap_phi2_phi1_ns = $&g21"
echo "phase_rise_max_ns = $&slowest"
echo "hold_ns = $&hold"
echo "complement_skew_ns = $&skew_max"
* cpu time of each run
shell ps --no-headers -C ngspice -o cputimes -o args
.endc
.end
