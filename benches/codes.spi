* code pin sources for .ac and .noise benches; the control loop alters them
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
venable enable 0 dc {vdd}
