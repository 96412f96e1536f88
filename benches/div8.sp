* Johnson divide-by-8 testbench
.include header.spice
.include cells.spice
.options method=trap

V1 vdd 0 {vdd}

* Clock at 800 MHz, 30 ps edges through kit inverters, low at the start
.param tck=1.25n
Vck ckin 0 pulse({vdd} 0 {tck/2} 30p 30p {tck/2-30p} {tck})

* Reset for the counting run, released ahead of the first edge
Vrst rstin 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0)
Xrst rstin 0 0 vdd vdd rstn sky130_fd_sc_hd__inv_1

* Counting run on its own supply sense
Vsense vdd vddc 0
Xcount vddc 0 ckc rstn fbc cp0 cp1 cp2 cp3 div8
Xckc ckin 0 0 vdd vdd ckc sky130_fd_sc_hd__inv_2
Cfc fbc 0 5f $ wire estimate
Cc0 cp0 0 5f $ wire estimate
Cc1 cp1 0 5f $ wire estimate
Cc2 cp2 0 5f $ wire estimate
Cc3 cp3 0 5f $ wire estimate

* Reset never asserted for the runs from illegal states
Vhold holdin 0 0
Xhold holdin 0 0 vdd vdd hold sky130_fd_sc_hd__inv_1

* Runs from the eight illegal states
Xs1 vdd 0 cks1 hold fbs1 s1p0 s1p1 s1p2 s1p3 div8
Xcks1 ckin 0 0 vdd vdd cks1 sky130_fd_sc_hd__inv_2
Cs1f fbs1 0 5f $ wire estimate
Cs1p0 s1p0 0 5f $ wire estimate
Cs1p1 s1p1 0 5f $ wire estimate
Cs1p2 s1p2 0 5f $ wire estimate
Cs1p3 s1p3 0 5f $ wire estimate
Xs2 vdd 0 cks2 hold fbs2 s2p0 s2p1 s2p2 s2p3 div8
Xcks2 ckin 0 0 vdd vdd cks2 sky130_fd_sc_hd__inv_2
Cs2f fbs2 0 5f $ wire estimate
Cs2p0 s2p0 0 5f $ wire estimate
Cs2p1 s2p1 0 5f $ wire estimate
Cs2p2 s2p2 0 5f $ wire estimate
Cs2p3 s2p3 0 5f $ wire estimate
Xs3 vdd 0 cks3 hold fbs3 s3p0 s3p1 s3p2 s3p3 div8
Xcks3 ckin 0 0 vdd vdd cks3 sky130_fd_sc_hd__inv_2
Cs3f fbs3 0 5f $ wire estimate
Cs3p0 s3p0 0 5f $ wire estimate
Cs3p1 s3p1 0 5f $ wire estimate
Cs3p2 s3p2 0 5f $ wire estimate
Cs3p3 s3p3 0 5f $ wire estimate
Xs4 vdd 0 cks4 hold fbs4 s4p0 s4p1 s4p2 s4p3 div8
Xcks4 ckin 0 0 vdd vdd cks4 sky130_fd_sc_hd__inv_2
Cs4f fbs4 0 5f $ wire estimate
Cs4p0 s4p0 0 5f $ wire estimate
Cs4p1 s4p1 0 5f $ wire estimate
Cs4p2 s4p2 0 5f $ wire estimate
Cs4p3 s4p3 0 5f $ wire estimate
Xs5 vdd 0 cks5 hold fbs5 s5p0 s5p1 s5p2 s5p3 div8
Xcks5 ckin 0 0 vdd vdd cks5 sky130_fd_sc_hd__inv_2
Cs5f fbs5 0 5f $ wire estimate
Cs5p0 s5p0 0 5f $ wire estimate
Cs5p1 s5p1 0 5f $ wire estimate
Cs5p2 s5p2 0 5f $ wire estimate
Cs5p3 s5p3 0 5f $ wire estimate
Xs6 vdd 0 cks6 hold fbs6 s6p0 s6p1 s6p2 s6p3 div8
Xcks6 ckin 0 0 vdd vdd cks6 sky130_fd_sc_hd__inv_2
Cs6f fbs6 0 5f $ wire estimate
Cs6p0 s6p0 0 5f $ wire estimate
Cs6p1 s6p1 0 5f $ wire estimate
Cs6p2 s6p2 0 5f $ wire estimate
Cs6p3 s6p3 0 5f $ wire estimate
Xs7 vdd 0 cks7 hold fbs7 s7p0 s7p1 s7p2 s7p3 div8
Xcks7 ckin 0 0 vdd vdd cks7 sky130_fd_sc_hd__inv_2
Cs7f fbs7 0 5f $ wire estimate
Cs7p0 s7p0 0 5f $ wire estimate
Cs7p1 s7p1 0 5f $ wire estimate
Cs7p2 s7p2 0 5f $ wire estimate
Cs7p3 s7p3 0 5f $ wire estimate
Xs8 vdd 0 cks8 hold fbs8 s8p0 s8p1 s8p2 s8p3 div8
Xcks8 ckin 0 0 vdd vdd cks8 sky130_fd_sc_hd__inv_2
Cs8f fbs8 0 5f $ wire estimate
Cs8p0 s8p0 0 5f $ wire estimate
Cs8p1 s8p1 0 5f $ wire estimate
Cs8p2 s8p2 0 5f $ wire estimate
Cs8p3 s8p3 0 5f $ wire estimate

* Preset the slave latches of every illegal run
* start 1 in state 0100 (q0 q1 q2 q3)
.ic v(xs1.xbit0.a_1108_47#)=0 v(xs1.xbit0.a_1283_21#)={vdd} v(s1p0)=0 v(xs1.xbit1.a_1108_47#)={vdd} v(xs1.xbit1.a_1283_21#)=0 v(s1p1)={vdd} v(xs1.xbit2.a_1108_47#)=0 v(xs1.xbit2.a_1283_21#)={vdd} v(s1p2)=0 v(xs1.xbit3.a_1108_47#)=0 v(xs1.xbit3.a_1283_21#)={vdd} v(s1p3)=0
* start 2 in state 0010 (q0 q1 q2 q3)
.ic v(xs2.xbit0.a_1108_47#)=0 v(xs2.xbit0.a_1283_21#)={vdd} v(s2p0)=0 v(xs2.xbit1.a_1108_47#)=0 v(xs2.xbit1.a_1283_21#)={vdd} v(s2p1)=0 v(xs2.xbit2.a_1108_47#)={vdd} v(xs2.xbit2.a_1283_21#)=0 v(s2p2)={vdd} v(xs2.xbit3.a_1108_47#)=0 v(xs2.xbit3.a_1283_21#)={vdd} v(s2p3)=0
* start 3 in state 1010 (q0 q1 q2 q3)
.ic v(xs3.xbit0.a_1108_47#)={vdd} v(xs3.xbit0.a_1283_21#)=0 v(s3p0)={vdd} v(xs3.xbit1.a_1108_47#)=0 v(xs3.xbit1.a_1283_21#)={vdd} v(s3p1)=0 v(xs3.xbit2.a_1108_47#)={vdd} v(xs3.xbit2.a_1283_21#)=0 v(s3p2)={vdd} v(xs3.xbit3.a_1108_47#)=0 v(xs3.xbit3.a_1283_21#)={vdd} v(s3p3)=0
* start 4 in state 0110 (q0 q1 q2 q3)
.ic v(xs4.xbit0.a_1108_47#)=0 v(xs4.xbit0.a_1283_21#)={vdd} v(s4p0)=0 v(xs4.xbit1.a_1108_47#)={vdd} v(xs4.xbit1.a_1283_21#)=0 v(s4p1)={vdd} v(xs4.xbit2.a_1108_47#)={vdd} v(xs4.xbit2.a_1283_21#)=0 v(s4p2)={vdd} v(xs4.xbit3.a_1108_47#)=0 v(xs4.xbit3.a_1283_21#)={vdd} v(s4p3)=0
* start 5 in state 1001 (q0 q1 q2 q3)
.ic v(xs5.xbit0.a_1108_47#)={vdd} v(xs5.xbit0.a_1283_21#)=0 v(s5p0)={vdd} v(xs5.xbit1.a_1108_47#)=0 v(xs5.xbit1.a_1283_21#)={vdd} v(s5p1)=0 v(xs5.xbit2.a_1108_47#)=0 v(xs5.xbit2.a_1283_21#)={vdd} v(s5p2)=0 v(xs5.xbit3.a_1108_47#)={vdd} v(xs5.xbit3.a_1283_21#)=0 v(s5p3)={vdd}
* start 6 in state 0101 (q0 q1 q2 q3)
.ic v(xs6.xbit0.a_1108_47#)=0 v(xs6.xbit0.a_1283_21#)={vdd} v(s6p0)=0 v(xs6.xbit1.a_1108_47#)={vdd} v(xs6.xbit1.a_1283_21#)=0 v(s6p1)={vdd} v(xs6.xbit2.a_1108_47#)=0 v(xs6.xbit2.a_1283_21#)={vdd} v(s6p2)=0 v(xs6.xbit3.a_1108_47#)={vdd} v(xs6.xbit3.a_1283_21#)=0 v(s6p3)={vdd}
* start 7 in state 1101 (q0 q1 q2 q3)
.ic v(xs7.xbit0.a_1108_47#)={vdd} v(xs7.xbit0.a_1283_21#)=0 v(s7p0)={vdd} v(xs7.xbit1.a_1108_47#)={vdd} v(xs7.xbit1.a_1283_21#)=0 v(s7p1)={vdd} v(xs7.xbit2.a_1108_47#)=0 v(xs7.xbit2.a_1283_21#)={vdd} v(s7p2)=0 v(xs7.xbit3.a_1108_47#)={vdd} v(xs7.xbit3.a_1283_21#)=0 v(s7p3)={vdd}
* start 8 in state 1011 (q0 q1 q2 q3)
.ic v(xs8.xbit0.a_1108_47#)={vdd} v(xs8.xbit0.a_1283_21#)=0 v(s8p0)={vdd} v(xs8.xbit1.a_1108_47#)=0 v(xs8.xbit1.a_1283_21#)={vdd} v(s8p1)=0 v(xs8.xbit2.a_1108_47#)={vdd} v(xs8.xbit2.a_1283_21#)=0 v(s8p2)={vdd} v(xs8.xbit3.a_1108_47#)={vdd} v(xs8.xbit3.a_1283_21#)=0 v(s8p3)={vdd}

.tran 20p 16n

.control
run
echo "div8: measuring"
let vsup = v(vdd)[0]
let half = vsup/2

* Measure the divide ratio over one output period
meas tran tf0 when v(fbc)=half rise=1
meas tran tf2 when v(fbc)=half rise=2
let ratio = (tf2 - tf0)/1.25e-9
echo "divide_ratio = $&ratio"

* Measure the output duty cycle
meas tran tff when v(fbc)=half fall=1
let duty = 100*(tff - tf0)/(tf2 - tf0)
echo "fb_duty_pct = $&duty"

* Measure supply current over one output period
meas tran isup avg i(Vsense) from=tf0 to=tf2
let i_ua = isup*1e6
let p_mw = isup*vsup*1e3
echo "i_vdd_800mhz_ua = $&i_ua"
echo "p_800mhz_mw = $&p_mw"

* Sample every state 0.2 ns before each rising clock edge
linearize v(vdd) v(cp0) v(cp1) v(cp2) v(cp3) v(s1p0) v(s1p1) v(s1p2) v(s1p3) v(s2p0) v(s2p1) v(s2p2) v(s2p3) v(s3p0) v(s3p1) v(s3p2) v(s3p3) v(s4p0) v(s4p1) v(s4p2) v(s4p3) v(s5p0) v(s5p1) v(s5p2) v(s5p3) v(s6p0) v(s6p1) v(s6p2) v(s6p3) v(s7p0) v(s7p1) v(s7p2) v(s7p3) v(s8p0) v(s8p1) v(s8p2) v(s8p3)
let step = 20e-12
let half = v(vdd)[0]/2
let legal = vector(16)*0
let legal[0] = 1
let legal[1] = 1
let legal[3] = 1
let legal[7] = 1
let legal[8] = 1
let legal[12] = 1
let legal[14] = 1
let legal[15] = 1

* Check the counting run changes one bit per edge
let bad_edges = 0
let previous = -1
let k = 0
while k < 12
  let index = floor((0.625e-9 + k*1.25e-9 - 0.2e-9)/step + 0.5)
  let state = (v(cp0)[index] gt half) + 2*(v(cp1)[index] gt half) + 4*(v(cp2)[index] gt half) + 8*(v(cp3)[index] gt half)
  if legal[state] = 0
    let bad_edges = bad_edges + 1
  end
  if previous >= 0
    let changed = 0
    let bit = 0
    let a = previous
    let b = state
    while bit < 4
      let changed = changed + ((a - 2*floor(a/2)) ne (b - 2*floor(b/2)))
      let a = floor(a/2)
      let b = floor(b/2)
      let bit = bit + 1
    end
    if changed ne 1
      let bad_edges = bad_edges + 1
    end
  end
  let previous = state
  let k = k + 1
end
echo "counting_bad_edges = $&bad_edges"

* Check each illegal start reaches the legal cycle and stays there
let start = vector(8)
let start[0] = 2
let start[1] = 4
let start[2] = 5
let start[3] = 6
let start[4] = 9
let start[5] = 10
let start[6] = 11
let start[7] = 13
let recovered = 0
let started = 0
let worst = 0

let first = -1
let k = 0
while k < 12
  let index = floor((0.625e-9 + k*1.25e-9 - 0.2e-9)/step + 0.5)
  let state = (v(s1p0)[index] gt half) + 2*(v(s1p1)[index] gt half) + 4*(v(s1p2)[index] gt half) + 8*(v(s1p3)[index] gt half)
  if k = 0
    if state = start[0]
      let started = started + 1
    end
  end
  if legal[state] = 1
    if first < 0
      let first = k
    end
  else
    let first = -1
  end
  let k = k + 1
end
echo "recovery_edges_from_0100 = $&first"
if first >= 0
  let recovered = recovered + 1
  if first > worst
    let worst = first
  end
end

let first = -1
let k = 0
while k < 12
  let index = floor((0.625e-9 + k*1.25e-9 - 0.2e-9)/step + 0.5)
  let state = (v(s2p0)[index] gt half) + 2*(v(s2p1)[index] gt half) + 4*(v(s2p2)[index] gt half) + 8*(v(s2p3)[index] gt half)
  if k = 0
    if state = start[1]
      let started = started + 1
    end
  end
  if legal[state] = 1
    if first < 0
      let first = k
    end
  else
    let first = -1
  end
  let k = k + 1
end
echo "recovery_edges_from_0010 = $&first"
if first >= 0
  let recovered = recovered + 1
  if first > worst
    let worst = first
  end
end

let first = -1
let k = 0
while k < 12
  let index = floor((0.625e-9 + k*1.25e-9 - 0.2e-9)/step + 0.5)
  let state = (v(s3p0)[index] gt half) + 2*(v(s3p1)[index] gt half) + 4*(v(s3p2)[index] gt half) + 8*(v(s3p3)[index] gt half)
  if k = 0
    if state = start[2]
      let started = started + 1
    end
  end
  if legal[state] = 1
    if first < 0
      let first = k
    end
  else
    let first = -1
  end
  let k = k + 1
end
echo "recovery_edges_from_1010 = $&first"
if first >= 0
  let recovered = recovered + 1
  if first > worst
    let worst = first
  end
end

let first = -1
let k = 0
while k < 12
  let index = floor((0.625e-9 + k*1.25e-9 - 0.2e-9)/step + 0.5)
  let state = (v(s4p0)[index] gt half) + 2*(v(s4p1)[index] gt half) + 4*(v(s4p2)[index] gt half) + 8*(v(s4p3)[index] gt half)
  if k = 0
    if state = start[3]
      let started = started + 1
    end
  end
  if legal[state] = 1
    if first < 0
      let first = k
    end
  else
    let first = -1
  end
  let k = k + 1
end
echo "recovery_edges_from_0110 = $&first"
if first >= 0
  let recovered = recovered + 1
  if first > worst
    let worst = first
  end
end

let first = -1
let k = 0
while k < 12
  let index = floor((0.625e-9 + k*1.25e-9 - 0.2e-9)/step + 0.5)
  let state = (v(s5p0)[index] gt half) + 2*(v(s5p1)[index] gt half) + 4*(v(s5p2)[index] gt half) + 8*(v(s5p3)[index] gt half)
  if k = 0
    if state = start[4]
      let started = started + 1
    end
  end
  if legal[state] = 1
    if first < 0
      let first = k
    end
  else
    let first = -1
  end
  let k = k + 1
end
echo "recovery_edges_from_1001 = $&first"
if first >= 0
  let recovered = recovered + 1
  if first > worst
    let worst = first
  end
end

let first = -1
let k = 0
while k < 12
  let index = floor((0.625e-9 + k*1.25e-9 - 0.2e-9)/step + 0.5)
  let state = (v(s6p0)[index] gt half) + 2*(v(s6p1)[index] gt half) + 4*(v(s6p2)[index] gt half) + 8*(v(s6p3)[index] gt half)
  if k = 0
    if state = start[5]
      let started = started + 1
    end
  end
  if legal[state] = 1
    if first < 0
      let first = k
    end
  else
    let first = -1
  end
  let k = k + 1
end
echo "recovery_edges_from_0101 = $&first"
if first >= 0
  let recovered = recovered + 1
  if first > worst
    let worst = first
  end
end

let first = -1
let k = 0
while k < 12
  let index = floor((0.625e-9 + k*1.25e-9 - 0.2e-9)/step + 0.5)
  let state = (v(s7p0)[index] gt half) + 2*(v(s7p1)[index] gt half) + 4*(v(s7p2)[index] gt half) + 8*(v(s7p3)[index] gt half)
  if k = 0
    if state = start[6]
      let started = started + 1
    end
  end
  if legal[state] = 1
    if first < 0
      let first = k
    end
  else
    let first = -1
  end
  let k = k + 1
end
echo "recovery_edges_from_1101 = $&first"
if first >= 0
  let recovered = recovered + 1
  if first > worst
    let worst = first
  end
end

let first = -1
let k = 0
while k < 12
  let index = floor((0.625e-9 + k*1.25e-9 - 0.2e-9)/step + 0.5)
  let state = (v(s8p0)[index] gt half) + 2*(v(s8p1)[index] gt half) + 4*(v(s8p2)[index] gt half) + 8*(v(s8p3)[index] gt half)
  if k = 0
    if state = start[7]
      let started = started + 1
    end
  end
  if legal[state] = 1
    if first < 0
      let first = k
    end
  else
    let first = -1
  end
  let k = k + 1
end
echo "recovery_edges_from_1011 = $&first"
if first >= 0
  let recovered = recovered + 1
  if first > worst
    let worst = first
  end
end

echo "illegal_starts_set = $&started"
echo "illegal_states_recovered = $&recovered"
echo "worst_recovery_edges = $&worst"
echo "div8: done"
.endc
.end
