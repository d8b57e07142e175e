Tian probe on a two-pole loop with finite driver and load impedance
* amplifier: gm 1 mS into 100k || 1.59 nF (pole 1 kHz), buffer pole 10 MHz, output 1k
gamp 0 n1 b 0 1m
r1 n1 0 100k
c1 n1 0 1.5915n
eb n2 0 n1 0 1
rp n2 n3 1k
cp n3 0 15.915p
ebuf n4 0 n3 0 -1
rout n4 a 1k
* load 2k to ground, probe from driver side a to load side b
rin b 0 2k
vprobe a b dc 0 ac 0
iinj 0 b dc 0 ac 0
.control
set num_threads=1
alter vprobe acmag = 1
ac dec 20 10 1g
write tian_voltage.raw v(a) v(b)
alter vprobe acmag = 0
alter iinj acmag = 1
ac dec 20 10 1g
write tian_current.raw i(vprobe)
quit
.endc
.end
