vitra-duty bias_block: the drawn bias alone after supply ramps of 1 us and 1 ms

* fast ramp, each output into the diode that it feeds in the converter
Vfast vdd_fast 0 pwl(0 0 1u {vdd})
xbias_fast vdd_fast 0 ca_fast cmp_fast bias_beta
Vprobe_fast ca_fast ca_fast_diode 0
XMCA1_fast ca_fast_diode ca_fast_diode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCA2_fast ca_fast_diode ca_fast_diode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCMP_fast cmp_fast cmp_fast 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slow ramp
Vslow vdd_slow 0 pwl(0 0 1m {vdd})
xbias_slow vdd_slow 0 ca_slow cmp_slow bias_beta
Vprobe_slow ca_slow ca_slow_diode 0
XMCA1_slow ca_slow_diode ca_slow_diode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCA2_slow ca_slow_diode ca_slow_diode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCMP_slow cmp_slow cmp_slow 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tolerances of 100 pA and 10 uV keep the slow ramp's first millivolts from forcing tiny steps,
* and lie far below the 5% of about 250 nA that is judged.
.option abstol=1e-10 vntol=1e-5

.save i(Vprobe_fast) i(Vprobe_slow)
.tran 100n 1.3m 0 1u

.control
* The long run gives both final currents and the slow ramp's settling. The fast ramp is
* rerun for 100 us at finer steps with the slow copy's supply held at zero.
run
rusage all
let final_fast = -1
let final_slow = -1
meas tran final_fast find i(Vprobe_fast) at=1.3m
meas tran final_slow find i(Vprobe_slow) at=1.3m

* Both ramps are judged against the larger final current, so a copy that ends in a second,
* lower operating point never settles and its figure fails.
let final = final_fast
if final_slow > final_fast
  let final = final_slow
end
let low = final * 0.95
let high = final * 1.05
set low = "$&low"
set high = "$&high"

* A missing crossing of the lower bound means the bias never came up. The upper bound is
* only sought after an overshoot.
let below_slow = 2
let above_slow = 0
meas tran below_slow when i(Vprobe_slow)=$low cross=last
meas tran peak_slow max i(Vprobe_slow)
if peak_slow > $high
  meas tran above_slow when i(Vprobe_slow)=$high cross=last
end
let slow = 1e4
if below_slow < 2
  let slow = (below_slow - 1m) * 1e6
end
if above_slow > below_slow
  let slow = (above_slow - 1m) * 1e6
end

* a bias already settled when its ramp ends counts as 0
if slow < 0
  let slow = 0
end
let ca_fast = final_fast * 1e9
let ca_slow = final_slow * 1e9

* vectors stay with their plot, so the figures cross to the second run as strings
set slow = "$&slow"
set ca_fast = "$&ca_fast"
set ca_slow = "$&ca_slow"

alter @vslow[pwl] = [ 0 0 1 0 ]
tran 100n 100u
rusage all
let below_fast = 2
let above_fast = 0
meas tran below_fast when i(Vprobe_fast)=$low cross=last
meas tran peak_fast max i(Vprobe_fast)
if peak_fast > $high
  meas tran above_fast when i(Vprobe_fast)=$high cross=last
end
let fast = 1e4
if below_fast < 2
  let fast = (below_fast - 1u) * 1e6
end
if above_fast > below_fast
  let fast = (above_fast - 1u) * 1e6
end
if fast < 0
  let fast = 0
end
echo "ib_ca_na = $ca_fast"
echo "ib_ca_na = $ca_slow"
echo "settle_us = $&fast"
echo "settle_us = $slow"
.endc
.end
