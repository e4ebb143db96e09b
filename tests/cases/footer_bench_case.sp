tarc_case_footer: on-resistance, off current and wake-up, as bench/footer.sp takes them

xon vgnd_on en_on vdd 0 tarc_case_footer
ven_on en_on 0 {vdd}
vvgnd_on vgnd_on 0 0.05

xoff vgnd_off en_off vdd 0 tarc_case_footer
ven_off en_off 0 0
vvgnd_off vgnd_off 0 {vdd}

xwake vgnd_wake en_wake vdd 0 tarc_case_footer
ven_wake en_wake 0 pwl(0 0 0.5n 0 0.6n {vdd})
cwake vgnd_wake 0 50f
.ic v(vgnd_wake)={vdd}

vvdd vdd 0 {vdd}

.control
op
let ron = 0.05 / (-i(vvgnd_on))
let ioff = -i(vvgnd_off) * 1e9
echo "ron_ohm = $&ron"
echo "ioff_na = $&ioff"
tran 1p 3n
let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.05
meas tran twake trig v(en_wake) val=$&half rise=1 targ v(vgnd_wake) val=$&low fall=1
let wake = twake * 1e9
echo "wake_ns = $&wake"
quit
.endc
.end
