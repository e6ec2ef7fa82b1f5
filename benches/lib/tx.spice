* Bench NRZ transmitter, 800 mVppd behind 50 ohm per side, AC coupled
* dp and dn swing 0 to 1 V. The 800 mVppd is the open-circuit swing, so a
* matched 100 ohm load sees 400 mVppd. The coupling caps take up the receiver's
* common mode, so the sources sit at 0 V.
.subckt tx_nrz dp dn outp outn
ep srcp 0 dp dn 0.2
en srcn 0 dn dp 0.2
rp srcp capp 50
rn srcn capn 50
cp capp outp 1n
cn capn outn 1n
.ends tx_nrz
