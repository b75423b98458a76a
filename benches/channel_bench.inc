* The whole channel with the Randles cell, the bench IREF and the core clock,
* shared by the chain, chain_logic and balance decks
.include benches/iref.inc
.include analog/modulator.spice
.include analog/channel.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref_src vref_src 0 1.2
rref vref_src vref 100

.include benches/randles.inc

.include benches/clock.inc

xchannel vdda vddd 0 we vref vbn clk q channel
xwire_q q 0 cparasitic c=20f

bideal ideal 0 v = 0.5 * (1 + {iin} / 1.25e-6)
.ic v(xchannel.xmodulator.vint)=1.2 v(xchannel.sum)=1.2
* The operating point of the class-AB loop is found only from near its solution;
* without these hints ngspice falls back to a transient start at ss_cold.
.nodeset v(xchannel.xconveyor.gn)=2.1 v(xchannel.xconveyor.gp)=0.5 v(xchannel.xconveyor.shift)=1.25
