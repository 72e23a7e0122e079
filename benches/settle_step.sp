vitra-duty settle_step: single conversions after same-sign steps of dC, at two phases

* Steps of +70 to +100, +100 to +70, +200 to +50 and -10 to -40 fF, each once 5 us after a
* conversion starts (CK2 rising) and once 35 us after (in the second half of its second
* window). A measured step waits for eight pulses, and the setup steps to +200 and to -10 fF
* for three conversions (five across a change of sign). Conversions start at 20 + 40 n us.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(
+ 0 70 145.05u 70 145.06u 100 455.05u 100 455.06u 70 775.05u 70 775.06u 100
+ 1105.05u 100 1105.06u 70 1425.05u 70 1425.06u 200 1585.05u 200 1585.06u 50
+ 1895.05u 50 1895.06u 200 2055.05u 200 2055.06u 50 2385.05u 50 2385.06u -10
+ 2625.05u -10 2625.06u -40 2945.05u -40 2945.06u -10 3095.05u -10 3095.06u -40)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 3405u 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
rusage all
.endc
