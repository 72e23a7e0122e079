vitra-duty integ_match: capacitance of outp and of outn to ground, reset open

* Each copy drives one side with a 1 V AC source at the integrator's common mode while the
* other side is held there, so both figures take in the same coupling between the sides.

Vsupply vdd 0 {vdd}
Vcs cs 0 0

xp vdd 0 cs drive_p hold_p integ
Vdrive_p drive_p 0 dc {vdd/2} ac 1
Vhold_p hold_p 0 {vdd/2}

xn vdd 0 cs hold_n drive_n integ
Vdrive_n drive_n 0 dc {vdd/2} ac 1
Vhold_n hold_n 0 {vdd/2}

.control
set num_threads=1
ac lin 1 100k 100k
let cap_p = imag(i(Vdrive_p))/(-2*pi*100e3)
let cap_n = imag(i(Vdrive_n))/(-2*pi*100e3)
let cap_p_pf = cap_p*1e12
let cap_n_pf = cap_n*1e12
let cap_match_pct = (cap_p/cap_n - 1)*100
echo "cap_p_pf = $&cap_p_pf"
echo "cap_n_pf = $&cap_n_pf"
echo "cap_match_pct = $&cap_match_pct"
rusage all
.endc
.end
