vitra-duty cmp_delay: comparator delay on a 10 mV/us differential ramp through its trip point

* The comparator is fed by the bias block, as in the converter. Its inputs ramp about the
* integrator's common mode (vdd/2) at 10 mV/us differential, the slope that I_D + dI_B give on
* 8 pF at code 10 at the end of a pulse. The delay counts from the moment the ramp crosses the
* trip point found by a static sweep in the same direction, so the offset and the hysteresis
* stay out of the delay, and runs to the output's half-supply crossing. The static sweeps find
* the trip point within +-12 mV, wide enough for a mismatch sample's offset (2.1 mV sigma), whose
* trip point the +-20 mV ramp then still crosses, and measure it in 5 uV steps for the hysteresis.
* They take the output's first crossing in either direction, so a comparator of the wrong sense
* still gets trip points, and its output edges then come microseconds late on the ramp.

Vsupply vdd 0 {vdd}
xbias vdd 0 ib_ca ib_cmp bias_beta
* the current amplifier's bias input: its two mirror units, w=1 l=20
XMB1 ib_ca ib_ca 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 ib_ca ib_ca 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

Vcm cm 0 {vdd/2}
Vhalf half 0 {vdd/2}
* differential ramp: -20 mV held to 2 us, up to +20 mV at 6 us, held to 8 us, down to -20 mV at 12 us
Vp inp cm dc 0 pwl(0 -10m 2u -10m 6u 10m 8u 10m 12u -10m 14u -10m)
Vn cm inn dc 0 pwl(0 -10m 2u -10m 6u 10m 8u 10m 12u -10m 14u -10m)

Vcmp_supply vdd vdd_cmp 0
xcmp vdd_cmp 0 ib_cmp inp inn out cmp
* the logic's input: a minimum inverter and 10 fF of wire
XMLp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLn outb out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cwire out 0 10f

.save v(inp) v(inn) v(out) v(half) v(cm) i(Vcmp_supply)

.control
set num_threads=1
* static trip points, Vp alone swept (inn stays at vdd/2), upward and downward: a coarse sweep
* over +-12 mV in 200 uV steps finds each trip point, and a fine one in 5 uV steps from 0.5 mV
* before it to 0.5 mV past it measures it (with the kit's models every fine step needs gmin
* stepping, so a fine sweep of the whole span takes minutes)
dc Vp -12m 12m 200u
meas dc coarse_up_p find v(inp) when v(out)=v(half) cross=1
let up_from = coarse_up_p - v(cm)[0] - 0.5m
let up_to = coarse_up_p - v(cm)[0] + 0.5m
set up_from = "$&up_from"
set up_to = "$&up_to"
dc Vp $up_from $up_to 5u
meas dc trip_up_p find v(inp) when v(out)=v(half) cross=1
let trip_up = trip_up_p - v(cm)[0]
set trip_up = "$&trip_up"
dc Vp 12m -12m -200u
meas dc coarse_down_p find v(inp) when v(out)=v(half) cross=1
let down_from = coarse_down_p - v(cm)[0] + 0.5m
let down_to = coarse_down_p - v(cm)[0] - 0.5m
set down_from = "$&down_from"
set down_to = "$&down_to"
dc Vp $down_from $down_to -5u
meas dc trip_down_p find v(inp) when v(out)=v(half) cross=1
let trip_down = trip_down_p - v(cm)[0]
set trip_down = "$&trip_down"
tran 1n 14u
let vd = v(inp) - v(inn)
meas tran t_in_up when vd=$trip_up rise=1
meas tran t_out_up when v(out)=v(half) rise=1
meas tran t_in_down when vd=$trip_down fall=1
meas tran t_out_down when v(out)=v(half) fall=1
meas tran cmp_current avg i(Vcmp_supply) from=1u to=14u
let cmp_supply_ua = cmp_current*1e6
let delay_up = (t_out_up - t_in_up)*1e9
let delay_down = (t_out_down - t_in_down)*1e9
let trip_up_mv = $trip_up*1e3
let trip_down_mv = $trip_down*1e3
let hysteresis_mv = ($trip_up - $trip_down)*1e3
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "cmp_supply_ua = $&cmp_supply_ua"
echo "delay_ns = $&delay_up"
echo "delay_ns = $&delay_down"
rusage all
.endc
.end
