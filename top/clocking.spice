* Oscillator, fine-tune DAC and the I and Q clock buffers
.subckt clocking ckip ckin ckqp ckqn band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vbn idac dac_bypass vcc vdd vss
xcore ip in qp qn band4 band3 band2 band1 band0 itune vbn vcc vdd vss vco_core
xdac fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 itune idac dac_bypass vcc vdd vss vco_dac
xbufi ip in ckip ckin vbn vcc vss clk_buf
xbufq qp qn ckqp ckqn vbn vcc vss clk_buf

* wire load estimates
* The ring nodes leave the core for the buffer inputs, and itune runs from the DAC, so
* these routes are in no drawn leaf.
cwip ip vss 6f      ; wire load estimate, route from the core to the I buffer
cwin in vss 6f      ; wire load estimate, route from the core to the I buffer
cwqp qp vss 6f      ; wire load estimate, route from the core to the Q buffer
cwqn qn vss 6f      ; wire load estimate, route from the core to the Q buffer
cwtune itune vss 5f ; wire load estimate, route from the DAC to the core

* The slice hangs two edge latches and the first divider on I alone, so Q gets
* their load as MIMs
xloadq ckqp ckqn vss clk_load
.ends clocking
