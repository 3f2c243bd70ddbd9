* FAx1 A->SN when (!B * CI), CON at a share of SN's load: a direct run written apart from the
* characteriser's deck, which tests/test_fax1_sn.py fills in and compares with the written table
.include "{models}"
.include "{cells}"
.temp {temp}
.option klu
vvdd vdd 0 {vdd}
vvss vss 0 0
* A rises over slew/0.8 from 100 ps and falls again from 100 ps + slew/0.8 + {hold}p
va a 0 pwl(0 0 100p 0 '100p+{ramp}p' {vdd} '100p+{ramp}p+{hold}p' {vdd} '100p+2*{ramp}p+{hold}p' 0)
vb b 0 0
vci ci 0 {vdd}
xfa vss vdd a b ci con sn {cell}
ccon con 0 {con_load}f
csn sn 0 {load}f
.control
set num_threads=1
tran 0.05p {stop}p 0 0.5p
meas tran rise trig v(a) val={half} rise=1 targ v(sn) val={half} rise=1
meas tran fall trig v(a) val={half} fall=1 targ v(sn) val={half} fall=1
echo "@ $&rise $&fall"
.endc
.end
