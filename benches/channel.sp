TEAL channel insertion loss, trace alone between 50 ohm terminations
.include benches/lib/channel.spice

* 100 ohm differential source and load
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac -0.5
rsp srcp inp 50
rsn srcn inn 50
xtrace inp inn outp outn channel
rlp outp 0 50
rln outn 0 50

* S21 is twice the load voltage over the 1 V open-circuit source
.control
ac lin 1000 10e6 10e9
let s21 = 2*(v(outp) - v(outn))
let insertion_loss = -db(s21)
meas ac loss_db find insertion_loss at=5e9
meas ac loss_2g5_db find insertion_loss at=2.5e9
meas ac loss_10g_db find insertion_loss at=10e9

* return loss and group delay
let zin = (v(inp) - v(inn))/(-i(vsp))
let return_loss = -db((zin - 100)/(zin + 100))
meas ac return_loss_5g_db min return_loss from=10e6 to=5e9
meas ac return_loss_10g_db min return_loss from=10e6 to=10e9
let delay = -deriv(cph(s21))/(2*pi)*1e12
meas ac delay_5g_ps find delay at=5e9
.endc
.end
