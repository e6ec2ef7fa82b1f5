* Receive pad with ESD, 150 fF at VCM
.subckt rx_pad pad vcc vss
xd1 vcc pad vss diodevdd_2kv               ; kit ESD to vcc, 26.1 fF at 0.4 V reverse
xd2 vcc pad vss diodevss_2kv               ; kit ESD to vss, 21.5 fF at 2.1 V reverse
xc1 pad vss cap_cmim w=8.21e-6 l=8.21e-6   ; 102 fF stands in for the bond pad, whose kit model is empty, and brings the pin to 150 fF
.ends rx_pad
