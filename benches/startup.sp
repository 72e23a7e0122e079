vitra-duty startup: bias current after supply ramps of 1 us and 1 ms

.include ../cells/bias_beta.spice

* fast ramp, bias loaded by the amplifier and the comparator
Vfast vdd_fast 0 pwl(0 0 1u {vdd})
xbias_fast vdd_fast 0 ca_fast cmp_fast bias_beta
Vprobe_fast ca_fast ca_fast_in 0
xca_fast vdd_fast 0 inx_fast inr_fast ca_fast_in 0 outp_fast outn_fast camp
xinteg_fast vdd_fast 0 0 outp_fast outn_fast integ
xcmp_fast vdd_fast 0 cmp_fast outp_fast outn_fast flag_fast cmp
Cx_fast inx_fast 0 3p
Cr_fast inr_fast 0 3p
Cflag_fast flag_fast 0 20f

* slow ramp
Vslow vdd_slow 0 pwl(0 0 1m {vdd})
xbias_slow vdd_slow 0 ca_slow cmp_slow bias_beta
Vprobe_slow ca_slow ca_slow_in 0
xca_slow vdd_slow 0 inx_slow inr_slow ca_slow_in 0 outp_slow outn_slow camp
xinteg_slow vdd_slow 0 0 outp_slow outn_slow integ
xcmp_slow vdd_slow 0 cmp_slow outp_slow outn_slow flag_slow cmp
Cx_slow inx_slow 0 3p
Cr_slow inr_slow 0 3p
Cflag_slow flag_slow 0 20f

* The slow ramp spends its first tens of microseconds at a few tens of millivolts, where the
* picoampere currents of the amplifier's stacked devices held ngspice to steps of nanoseconds.
* Tolerances of 100 pA and 10 uV lie far below the 5% of about 250 nA that the bench judges.
.option abstol=1e-10 vntol=1e-5

.save i(Vprobe_fast) i(Vprobe_slow)
.tran 100n 1.3m 0 1u

.control
* The whole 1.3 ms at steps of up to 1 us gives the final currents and the slow ramp's settling.
* The fast ramp's settling comes from a second run of 100 us at steps of up to 100 ns, with the
* slow copy's supply held at zero, because its first microseconds at a few millivolts are slow
* to converge.
run
* within 5% of the larger final current, counted from the end of each ramp
* A ramp that ends in a second, lower operating point never reaches it, and its measure fails.
meas tran final_fast find i(Vprobe_fast) at=1.3m
meas tran final_slow find i(Vprobe_slow) at=1.3m
let final = final_fast
if final_slow > final_fast
  let final = final_slow
end
meas tran reach_slow when i(Vprobe_slow)=$&final*0.95 cross=last
set level = "$&final"
let slow = (reach_slow - 1m) * 1e6
let bias = final_fast*1e9
set bias = "$&bias"
set slow = "$&slow"
alter @vslow[pwl] = [ 0 0 1 0 ]
tran 100n 100u
meas tran reach_fast when i(Vprobe_fast)=$level*0.95 cross=last
let fast = (reach_fast - 1u) * 1e6
let slow = $slow
* a bias already settled when its ramp ends counts as 0
if fast < 0
  let fast = 0
end
if slow < 0
  let slow = 0
end
echo "bias_na = $bias"
echo "settle_us = $&fast"
echo "settle_us = $&slow"
rusage all
.endc
.end
