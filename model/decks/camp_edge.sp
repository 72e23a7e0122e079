vitra-duty model block run: integrator step of one excitation edge at five dC

* The current amplifier with its bias, integrator, DAC and comparator as loads. The DAC runs at
* code 0, so its units go to the dump and no current steers. Each dC gets two CLK periods: the
* integrator is held in reset while dC moves and the first edge settles, then three edges
* land on it. Chop follows CLK and E follows chop by 100 ns, as in the converter.

.param tclk=20u
Vsupply vdd 0 {vdd}
xbias vdd 0 ib_ca ib_cmp bias_beta
xcamp vdd 0 inx inr ib_ca chop outp outn camp
xinteg vdd 0 cs outp outn integ
xidac vdd 0 iref 0 0 0 0 0 0 vdd outp outn idac
xcmp vdd 0 ib_cmp outp outn flag cmp
Cflag flag 0 20f
Cwire_p outp 0 30f
Cwire_n outn 0 30f
Ireference iref 0 128n
Rreference iref 0 10g

* chop and reset from CMOS drivers through 1 kohm of wiring
Vchop chop_source 0 pulse(0 {vdd} {tclk} 5n 5n {tclk/2-5n} {tclk})
Rchop chop_source chop 1k
Cchop chop 0 10f
Vreset reset_source 0 pwl(0 {vdd}
+ 29u {vdd} 29.005u 0 59.95u 0 59.955u {vdd}
+ 69u {vdd} 69.005u 0 99.95u 0 99.955u {vdd}
+ 109u {vdd} 109.005u 0 139.95u 0 139.955u {vdd}
+ 149u {vdd} 149.005u 0 179.95u 0 179.955u {vdd}
+ 189u {vdd} 189.005u 0 219.95u 0 219.955u {vdd})
Rreset reset_source cs 1k
Creset cs 0 10f

* excitation and sensor, dC in fF on dcf
Vexcite excite_source 0 pulse(0 0.8 {tclk+100n} 20n 20n {tclk/2-20n} {tclk})
Rexcite excite_source e 1k
Vdc dcf 0 pwl(0 -200 20.5u -200 20.52u -200 60.5u -200 60.52u -100 100.5u -100 100.52u 0
+ 140.5u 0 140.52u 100 180.5u 100 180.52u 200)
Csense_x e inx q='(1p + v(dcf)*1f) * v(e, inx)'
Csense_r e inr q='(1p - v(dcf)*1f) * v(e, inr)'
Cparasitic_x inx 0 2p
Cparasitic_r inr 0 2p

.save v(outp) v(outn) v(dcf)
.tran 50n 220u

.control
set wr_singlescale
set wr_vecnames
run
wrdata camp_edge.txt v(outp) v(outn) v(dcf)
rusage all
.endc
.end
