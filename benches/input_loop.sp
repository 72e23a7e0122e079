vitra-duty input_loop: loop gain of the current amplifier's input loops around gx and gr

* The loop runs gx, mirror, cascode, input node, common-gate device and back to gx. It is opened
* where the gate line leaves gx (camp_loop, written by input_loop.py from the camp cell). Both
* sides of that break are capacitive, with the sources' drains on one and some picofarads of
* gates on the other, so a single voltage injection is off by their ratio.
* Middlebrook's double injection, a series voltage and a shunt current at the same point, is
* exact for any impedances on either side.

Vsupply vdd 0 {vdd}
xbias vdd 0 ib_ca ib_cmp bias_beta
xcamp vdd 0 inx inr ib_ca 0 outp outn gx_drive gx_gate gr_drive gr_gate camp_loop
xinteg vdd 0 vdd outp outn integ
xcmp vdd 0 ib_cmp outp outn flag cmp
Cflag flag 0 20f

* CS is held high so that the integrator gives V_d a DC operating point.

* sensor at rest, as in the converter
Csense_x e inx 1p
Csense_r e inr 1p
Ve e 0 0
Cparasitic_x inx 0 2p
Cparasitic_r inr 0 2p

* break elements, gate side minus drive side
Vbreak_x gx_gate gx_drive dc 0 ac 0
Ibreak_x 0 gx_gate dc 0 ac 0
Vbreak_r gr_gate gr_drive dc 0 ac 0
Ibreak_r 0 gr_gate dc 0 ac 0

.control
set num_threads=1
op
foreach side x r
  * voltage injection
  alter @vbreak_{$side}[acmag] = 1
  ac dec 40 10 100meg
  let tv = -v(g{$side}_drive)/v(g{$side}_gate)
  set voltage_plot = $curplot
  alter @vbreak_{$side}[acmag] = 0

  * current injection, into the gate side
  alter @ibreak_{$side}[acmag] = 1
  ac dec 40 10 100meg
  let return = -i(vbreak_{$side})
  let ti = -return/(return + 1)
  alter @ibreak_{$side}[acmag] = 0

  let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let gain_db = db(loop)
  let phase_deg = 180/pi*cph(loop)
  meas ac unity_hz when gain_db=0 fall=1
  meas ac phase_at_unity find phase_deg at=unity_hz
  let pm = 180 + phase_at_unity
  let low_gain = gain_db[0]
  let unity = unity_hz/1000
  echo "dc_gain_db = $&low_gain"
  echo "unity_khz = $&unity"
  echo "pm_deg = $&pm"
  destroy all
end
rusage all
.endc
.end
