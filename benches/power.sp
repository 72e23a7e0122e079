vitra-duty power: average supply power over 8 conversions at +100 fF

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 100

.save v(pwm) i(Vsupply)
.tran 50n 500u 0 200n

.meas tran supply_current avg i(Vsupply) from=180u to=500u
.meas tran supply_uw param='-supply_current*vdd*1e6'
.end
