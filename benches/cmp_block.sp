vitra-duty cmp_block: delay of the comparator alone on a 10 mV/us differential ramp through its trip point

.include ../cells/bias_beta.spice

Vsupply vdd 0 {vdd}
xbias vdd 0 ib_ca ib_cmp bias_beta
* the current amplifier's bias input: its two mirror units, w=1 l=20
XMB1 ib_ca ib_ca 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 ib_ca ib_ca 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The integrator nodes are driven through 10 kohm onto 8 pF each, so the comparator's kickback
* meets the integrator's impedance. The differential ramp runs from -6 mV to +6 mV and back
* at 10 mV/us, and the delay counts from its crossing of the static trip point in the same
* direction to the output's half-supply crossing.
Vcm cm 0 {vdd/2}
Vhalf half 0 {vdd/2}
Vp src_p cm dc 0 pwl(0 -3m 0.5u -3m 1.7u 3m 2.3u 3m 3.5u -3m)
Vn cm src_n dc 0 pwl(0 -3m 0.5u -3m 1.7u 3m 2.3u 3m 3.5u -3m)
Rsource_p src_p inp 10k
Rsource_n src_n inn 10k
Cinteg_p inp 0 8p
Cinteg_n inn 0 8p

Vcmp_supply vdd vdd_cmp 0
xcmp vdd_cmp 0 ib_cmp inp inn out cmp
* the logic's input: a minimum inverter and 10 fF of wire
XMLp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLn outb out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cwire out 0 10f

.save v(inp) v(inn) v(out) v(half) v(cm) i(Vcmp_supply)

.control
set num_threads=1

* Static trip points with Vp alone swept (inn stays at vdd/2): a coarse sweep in 100 uV steps
* over +-5 mV, then a fine one in 5 uV steps over 150 uV about the coarse crossing.
dc Vp -5m 5m 100u
meas dc coarse_up_p find v(inp) when v(out)=v(half) cross=1
let up_from = coarse_up_p - v(cm)[0] - 75u
let up_to = coarse_up_p - v(cm)[0] + 75u
set up_from = "$&up_from"
set up_to = "$&up_to"
dc Vp $up_from $up_to 5u
meas dc trip_up_p find v(inp) when v(out)=v(half) cross=1
let trip_up = trip_up_p - v(cm)[0]
set trip_up = "$&trip_up"

dc Vp 5m -5m -100u
meas dc coarse_down_p find v(inp) when v(out)=v(half) cross=1
let down_from = coarse_down_p - v(cm)[0] + 75u
let down_to = coarse_down_p - v(cm)[0] - 75u
set down_from = "$&down_from"
set down_to = "$&down_to"
dc Vp $down_from $down_to -5u
meas dc trip_down_p find v(inp) when v(out)=v(half) cross=1
let trip_down = trip_down_p - v(cm)[0]
set trip_down = "$&trip_down"

tran 1n 3.5u
let vd = v(inp) - v(inn)
* The windows skip the output's settling from the operating point at vd = 0.
meas tran t_in_up when vd=$trip_up rise=1 from=0.5u
meas tran t_out_up when v(out)=v(half) rise=1 from=0.5u
meas tran t_in_down when vd=$trip_down fall=1 from=2.3u
meas tran t_out_down when v(out)=v(half) fall=1 from=2.3u
meas tran cmp_current avg i(Vcmp_supply) from=0.2u to=3.5u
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
