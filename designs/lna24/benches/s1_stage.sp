* lna24_s1 stage bench body: the bench parts around the stage, which comes in as an instance only
* (tools/benches/stage.tcl assembles the deck); the bias cell is a bench part from its schematic netlist
.include build/netlists/lna24_bias.spice
VSUPPLY SUPPLY 0 {vdd}
VEN EN 0 {vdd}

* S-parameters: the stage's own MIMs couple IN and OUT to the ports; VSTAGE gives the stage current
* PS carries 5 pF standing for stage 2's Cs; VB3 and VB4 stay open; VCELL gives the bias cell's current
VSTAGE SUPPLY VDD 0
VCELL SUPPLY CELL 0
XBIAS EN CELL 0 VB1 VB2 VB3 VB4 X PS lna24_bias
CPS PS 0 5p
XDUT IN OUT VB1 VB2 X VDD 0 lna24_s1
V1 IN 0 dc 0 ac 1 portnum 1 z0 50
V2 OUT 0 dc 0 ac 0 portnum 2 z0 50

* noise: a second stage with its own bias cell, from a noiseless 50 ohm source into a noiseless 50 ohm load
XBIASN EN SUPPLY 0 NVB1 NVB2 NVB3 NVB4 NX NPS lna24_bias
CPSN NPS 0 5p
XNOISE NIN NOUT NVB1 NVB2 NX SUPPLY 0 lna24_s1
VS SOURCE 0 dc 0 ac 1
RS SOURCE NIN 50 noisy=0
RL NOUT 0 50 noisy=0
