low-code distortion waveforms with known harmonics, for the hd3_low measurement
* Each tone's differential output is amp (sin wt + h3 sin 3wt + h5 sin 5wt) around VDD/2, after a
* start-up offset that decays with time constant 0.2 us. The tests rewrite the .param line.
.param vdd=1.2 amp=0.2 hd3_100k=-44 hd3_1m=-56 hd5=-62
.param h3_100k={10**(hd3_100k/20)} h3_1m={10**(hd3_1m/20)} h5={10**(hd5/20)}
.func wave(t, f, a3) {amp*(sin(2*pi*f*t) + a3*sin(6*pi*f*t) + h5*sin(10*pi*f*t)) + 0.05*exp(-t/0.2u)}

bslow outp_100k 0 v = {vdd/2 + wave(time, 100k, h3_100k)/2}
bslown outn_100k 0 v = {vdd/2 - wave(time, 100k, h3_100k)/2}
bfast outp_1m 0 v = {vdd/2 + wave(time, 1meg, h3_1m)/2}
bfastn outn_1m 0 v = {vdd/2 - wave(time, 1meg, h3_1m)/2}

.control
set num_threads=1
tran 10n 12.01u
let outp = v(outp_100k)
let outn = v(outn_100k)
write hd3_low_100k.raw outp outn
tran 1n 4.01u
let outp = v(outp_1m)
let outn = v(outn_1m)
write hd3_low_1m.raw outp outn
quit
.endc
.end
