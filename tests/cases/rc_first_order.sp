first-order RC, 1 kOhm and 1 nF (corner 159.15 kHz, tau 1 us)
v1 in 0 dc 0 ac 1 pulse(0 1 1u 1n 1n 20u 40u)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
ac dec 50 1k 100meg
write rc_ac.raw v(out)
tran 5n 18u
write rc_tran.raw v(out) v(in)
quit
.endc
.end
