* control lines, included at the start of a bench's .control: how the operating point is found.
* At 1.08 V (the ss corners) Newton and gmin stepping fail at some codes and then cost several
* times more, so 20 us of transient from the bias state finds it there; at 1.2 and 1.32 V
* dynamic gmin stepping finds it, and Newton from the initial guess, which failed there first
* (tt, code 0), is skipped: the same loop data in 13 % less time (doc/design_notes.rst)
* A deck of operating points and AC runs alone sets ac_only first, and then uses KLU at 1.2 and
* 1.32 V: the same points about 30 % faster. KLU failed the transient operating point at 1.08 V,
* transients at tt and ff_hot, and .noise.
let vdd_op = @vdd[dc]
if vdd_op < 1.15
  optran 0 0 0 200n 20u 0
else
  option noopiter
  if $?ac_only
    option klu
  end
end
