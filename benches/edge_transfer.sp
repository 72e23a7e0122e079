vitra-duty edge_transfer: arrival of one excitation edge's differential charge at the integrator

* Two copies of the analog front end run side by side, one with the sensor at +dC and one at
* rest, and V_d of the second is subtracted from the first. Chop, CS and the DAC's steering are
* the same in both, so what is left is the charge of dC alone. The integrator is released
* 0.5 us before the falling CLK edge at 40 us, and the rising edge at 50 us follows.

.param dc=200

Vsupply vdd 0 {vdd}

* copy a: sensor at +dC
xbias_a vdd 0 ib_ca_a ib_cmp_a bias_beta
xcamp_a vdd 0 inx_a inr_a ib_ca_a chop outp_a outn_a camp
xinteg_a vdd 0 cs outp_a outn_a integ
xidac_a vdd 0 iref_a 0 vdd 0 vdd 0 y db outp_a outn_a idac
xcmp_a vdd 0 ib_cmp_a outp_a outn_a flag_a cmp
Csense_xa e inx_a {1p + dc*1f}
Csense_ra e inr_a {1p - dc*1f}
Cparasitic_xa inx_a 0 2p
Cparasitic_ra inr_a 0 2p
Iref_a iref_a 0 128n
Cflag_a flag_a 0 20f

* copy b: sensor at rest
xbias_b vdd 0 ib_ca_b ib_cmp_b bias_beta
xcamp_b vdd 0 inx_b inr_b ib_ca_b chop outp_b outn_b camp
xinteg_b vdd 0 cs outp_b outn_b integ
xidac_b vdd 0 iref_b 0 vdd 0 vdd 0 y db outp_b outn_b idac
xcmp_b vdd 0 ib_cmp_b outp_b outn_b flag_b cmp
Csense_xb e inx_b 1p
Csense_rb e inr_b 1p
Cparasitic_xb inx_b 0 2p
Cparasitic_rb inr_b 0 2p
Iref_b iref_b 0 128n
Cflag_b flag_b 0 20f

* CLK as chop, E 100 ns after each CLK edge, and the steering of an inactive window
* (the DAC's two currents oppose each other and swap at every CLK edge), all through 1 kohm.
Vchop chop_source 0 pulse(0 {vdd} 10u 5n 5n {10u-5n} 20u)
Rchop chop_source chop 1k
Cchop chop 0 20f
Vexcite excite_source 0 pulse(0 0.8 10.1u 20n 20n {10u-20n} 20u)
Rexcite excite_source e 1k
Vy y_source 0 pulse(0 {vdd} 10u 5n 5n {10u-5n} 20u)
Ry y_source y 1k
Cy y 0 20f
Vdb db_source 0 pulse({vdd} 0 10u 5n 5n {10u-5n} 20u)
Rdb db_source db 1k
Cdb db 0 20f
Vreset reset_source 0 pwl(0 {vdd} 39.5u {vdd} {39.5u+5n} 0)
Rreset reset_source cs 1k
Creset cs 0 20f

.save v(outp_a) v(outn_a) v(outp_b) v(outn_b) v(inx_a) v(inr_a) v(e) v(chop)
.save v(xcamp_a.gx) v(xcamp_a.gr) v(xcamp_a.cancel)
.tran 10n 60u 0 20n

.control
set num_threads=1
run
let d = v(outp_a) - v(outn_a) - v(outp_b) + v(outn_b)
set wr_singlescale
set wr_vecnames
wrdata trace.txt d v(outp_a) v(outn_a) v(inx_a) v(inr_a) v(xcamp_a.gx) v(xcamp_a.gr) v(xcamp_a.cancel) v(e) v(chop)
* each edge from its CLK edge to 10 ns before the next one
* 40 us: falling edge, 50 us: rising edge
foreach start 40e-6 50e-6
  let t0 = $start
  let t1 = t0 + 9.99u
  meas tran d0 find d at=$&t0
  meas tran d1 find d at=$&t1
  let step = d1 - d0
  let share = (d - d0)/step
  let left = abs(d - d1)/abs(step)
  meas tran t01 when share=0.01 cross=1 from=$&t0 to=$&t1
  meas tran t50 when share=0.5 cross=last from=$&t0 to=$&t1
  meas tran t90 when share=0.9 cross=last from=$&t0 to=$&t1
  meas tran t999 when left=0.001 cross=last from=$&t0 to=$&t1
  let step_mv = step*1e3
  let dead_us = (t01 - t0)*1e6
  let t50_us = (t50 - t0)*1e6
  let t90_us = (t90 - t0)*1e6
  let edge_transfer_us = (t999 - t0)*1e6
  print step_mv dead_us t50_us t90_us edge_transfer_us
end
rusage all
.endc
.end
