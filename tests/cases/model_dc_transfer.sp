model test: DC transfer of a divider, outp = x / 3
vin in 0 dc 0
r1 in outp 2k
r2 outp 0 1k
rn outn 0 1k
.control
set num_threads=1
save v(outp) v(outn)
dc vin 0 0.1 0.01
write model_dc_g14.raw v(outp) v(outn)
.endc
.end
