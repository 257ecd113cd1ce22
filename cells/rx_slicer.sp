* rx_slicer: clocked CML latch whose split tails carry the offset trim and the level DAC
.subckt rx_slicer inp inn clk clkb outp outn t0 t1 t2 t3 t4 t5 l0 l1 l2 l3 l4 l5 l6 ib en vdd vss

* enable and bias mirror
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1  $ enable inverter: static, minimum size
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1  $ enable inverter: static, minimum size
Ncut_p ib enb bias vdd pmos_lvt l=20n nfin=8  $ ib pass gate: 20 uA at under 0.1 V
Ncut_n ib en bias vss nmos_lvt l=20n nfin=4  $ ib pass gate, NMOS half
Ndiode bias bias vss vss nmos_lvt l=20n nfin=16  $ mirror diode: 1.25 uA a fin, half a DAC unit
Noff bias enb vss vss nmos_lvt l=20n nfin=1  $ holds the bias line low with en low
Cbias bias vss {100f*cap_scale}

* fixed part of the tails
Nbase_a tail_a bias vss vss nmos_lvt l=20n nfin=8  $ base tail: tops the DAC pool up to 0.5 mA in all
Nbase_b tail_b bias vss vss nmos_lvt l=20n nfin=8  $ base tail: tops the DAC pool up to 0.5 mA in all
Nzero_t tail_b bias vss vss nmos_lvt l=20n nfin=2  $ one unit: centres the trim at code 0
Nzero_l tail_a bias vss vss nmos_lvt l=20n nfin=2  $ one unit: centres the level at code 0

* clock steering
Ntrack_a source_a clkb tail_a vss nmos_lvt l=20n nfin=48  $ track switch: 250 uA at about 40 mV
Ntrack_b source_b clkb tail_b vss nmos_lvt l=20n nfin=48  $ track switch: 250 uA at about 40 mV
Nhold_a common clk tail_a vss nmos_lvt l=20n nfin=48  $ hold switch: 250 uA at about 40 mV
Nhold_b common clk tail_b vss nmos_lvt l=20n nfin=48  $ hold switch: 250 uA at about 40 mV

* degenerated input pair
* The tail difference flows through Rdeg, so the threshold is (I(tail_b) - I(tail_a)) * Rdeg / 2.
* A positive trim code moves units to tail_a and lowers it, as the logic's walk expects, and a
* positive level code moves them to tail_b and raises it.
Nin_p outn inp source_a vss nmos_lvt l=20n nfin=64  $ input: 4 uA a fin, low Vgs leaves the tail its headroom
Nin_n outp inn source_b vss nmos_lvt l=20n nfin=64  $ input: 4 uA a fin, low Vgs leaves the tail its headroom
Rdeg source_a source_b {1110*res_scale}
* Cdeg holds the source difference while the tails switch off, so the sampled threshold keeps
* the static one. Without it the current left in Rdeg at the edge takes back about a third of it.
Cdeg source_a source_b {16f*cap_scale}

* regenerative pair and loads
Nreg_p outn outp common vss nmos_lvt l=20n nfin=64  $ cross-coupled: 10 mV regenerates to half swing in about 10 ps
Nreg_n outp outn common vss nmos_lvt l=20n nfin=64  $ cross-coupled: 10 mV regenerates to half swing in about 10 ps
Rload_p vdd outp {600*res_scale}
Rload_n vdd outn {600*res_scale}

* trim bits 0-3: 2^k units to tail_a when set, else to tail_b
Ntinv0_p tbar0 t0 vdd vdd pmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Ntinv0_n tbar0 t0 vss vss nmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Ntsrc0 tbit0 bias vss vss nmos_lvt l=20n nfin=2  $ 1x the 2.5 uA unit
Ntset0 tail_a t0 tbit0 vss nmos_lvt l=20n nfin=1  $ steering switch: half the source, small drop at 2.5 uA
Ntclr0 tail_b tbar0 tbit0 vss nmos_lvt l=20n nfin=1  $ steering switch: half the source, small drop at 2.5 uA
Ntinv1_p tbar1 t1 vdd vdd pmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Ntinv1_n tbar1 t1 vss vss nmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Ntsrc1 tbit1 bias vss vss nmos_lvt l=20n nfin=4  $ 2x the 2.5 uA unit
Ntset1 tail_a t1 tbit1 vss nmos_lvt l=20n nfin=2  $ steering switch: half the source, small drop at 5 uA
Ntclr1 tail_b tbar1 tbit1 vss nmos_lvt l=20n nfin=2  $ steering switch: half the source, small drop at 5 uA
Ntinv2_p tbar2 t2 vdd vdd pmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Ntinv2_n tbar2 t2 vss vss nmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Ntsrc2 tbit2 bias vss vss nmos_lvt l=20n nfin=8  $ 4x the 2.5 uA unit
Ntset2 tail_a t2 tbit2 vss nmos_lvt l=20n nfin=4  $ steering switch: half the source, small drop at 10 uA
Ntclr2 tail_b tbar2 tbit2 vss nmos_lvt l=20n nfin=4  $ steering switch: half the source, small drop at 10 uA
Ntinv3_p tbar3 t3 vdd vdd pmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Ntinv3_n tbar3 t3 vss vss nmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Ntsrc3 tbit3 bias vss vss nmos_lvt l=20n nfin=16  $ 8x the 2.5 uA unit
Ntset3 tail_a t3 tbit3 vss nmos_lvt l=20n nfin=8  $ steering switch: half the source, small drop at 20 uA
Ntclr3 tail_b tbar3 tbit3 vss nmos_lvt l=20n nfin=8  $ steering switch: half the source, small drop at 20 uA

* trim segments from the offset-binary top bits (tbar5, t4)
* Three equal segments of 16 units replace the sign bit's 32 and bit 4's 16, so no step of the
* code swaps more than 16 units. The step from -1 to 0, where every walk starts, swapped 63
* single-device units and was off by up to 24 LSB in the offset bench. Segment A goes to tail_a
* from code -16, segment B from 0 and segment C from 16. The muxes are transmission gates,
* because the inner node of a series stack floats when both of its devices are off.
Ntinv5_p tbar5 t5 vdd vdd pmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Ntinv5_n tbar5 t5 vss vss nmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Nsega_hn vdd tbar5 sega vss nmos_lvt l=20n nfin=1  $ segment A mux: vdd from code 0
Nsega_hp vdd t5 sega vdd pmos_lvt l=20n nfin=1  $ segment A mux, PMOS half
Nsega_ln t4 t5 sega vss nmos_lvt l=20n nfin=1  $ segment A mux: t4 below code 0
Nsega_lp t4 tbar5 sega vdd pmos_lvt l=20n nfin=1  $ segment A mux, PMOS half
Nsegc_hn t4 tbar5 segc vss nmos_lvt l=20n nfin=1  $ segment C mux: t4 from code 0
Nsegc_hp t4 t5 segc vdd pmos_lvt l=20n nfin=1  $ segment C mux, PMOS half
Nsegc_ln vss t5 segc vss nmos_lvt l=20n nfin=1  $ segment C mux: vss below code 0
Nsegc_lp vss tbar5 segc vdd pmos_lvt l=20n nfin=1  $ segment C mux, PMOS half
Nsegai_p segab sega vdd vdd pmos_lvt l=20n nfin=1  $ static inverter, minimum size
Nsegai_n segab sega vss vss nmos_lvt l=20n nfin=1  $ static inverter, minimum size
Nsegci_p segcb segc vdd vdd pmos_lvt l=20n nfin=1  $ static inverter, minimum size
Nsegci_n segcb segc vss vss nmos_lvt l=20n nfin=1  $ static inverter, minimum size
Ntsrca tsega bias vss vss nmos_lvt l=20n nfin=32  $ segment A: 16x the 2.5 uA unit
Ntseta tail_a sega tsega vss nmos_lvt l=20n nfin=16  $ steering switch: half the source, small drop at 40 uA
Ntclra tail_b segab tsega vss nmos_lvt l=20n nfin=16  $ steering switch: half the source, small drop at 40 uA
Ntsrcb tsegb bias vss vss nmos_lvt l=20n nfin=32  $ segment B: 16x the 2.5 uA unit
Ntsetb tail_a tbar5 tsegb vss nmos_lvt l=20n nfin=16  $ steering switch: half the source, small drop at 40 uA
Ntclrb tail_b t5 tsegb vss nmos_lvt l=20n nfin=16  $ steering switch: half the source, small drop at 40 uA
Ntsrcc tsegc bias vss vss nmos_lvt l=20n nfin=32  $ segment C: 16x the 2.5 uA unit
Ntsetc tail_a segc tsegc vss nmos_lvt l=20n nfin=16  $ steering switch: half the source, small drop at 40 uA
Ntclrc tail_b segcb tsegc vss nmos_lvt l=20n nfin=16  $ steering switch: half the source, small drop at 40 uA

* level bit 0: one unit to tail_b when set, else to tail_a
Nlinv0_p lbar0 l0 vdd vdd pmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Nlinv0_n lbar0 l0 vss vss nmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Nlsrc0 lbit0 bias vss vss nmos_lvt l=20n nfin=2  $ 1x the 2.5 uA unit
Nlset0 tail_b l0 lbit0 vss nmos_lvt l=20n nfin=1  $ steering switch: half the source, small drop at 2.5 uA
Nlclr0 tail_a lbar0 lbit0 vss nmos_lvt l=20n nfin=1  $ steering switch: half the source, small drop at 2.5 uA

* level bit 1: 2 units to tail_b when set, else to tail_a
Nlinv1_p lbar1 l1 vdd vdd pmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Nlinv1_n lbar1 l1 vss vss nmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Nlsrc1 lbit1 bias vss vss nmos_lvt l=20n nfin=4  $ 2x the 2.5 uA unit
Nlset1 tail_b l1 lbit1 vss nmos_lvt l=20n nfin=2  $ steering switch: half the source, small drop at 5 uA
Nlclr1 tail_a lbar1 lbit1 vss nmos_lvt l=20n nfin=2  $ steering switch: half the source, small drop at 5 uA

* level bit 2: 4 units to tail_b when set, else to tail_a
Nlinv2_p lbar2 l2 vdd vdd pmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Nlinv2_n lbar2 l2 vss vss nmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Nlsrc2 lbit2 bias vss vss nmos_lvt l=20n nfin=8  $ 4x the 2.5 uA unit
Nlset2 tail_b l2 lbit2 vss nmos_lvt l=20n nfin=4  $ steering switch: half the source, small drop at 10 uA
Nlclr2 tail_a lbar2 lbit2 vss nmos_lvt l=20n nfin=4  $ steering switch: half the source, small drop at 10 uA

* level bit 3: 8 units to tail_b when set, else to tail_a
Nlinv3_p lbar3 l3 vdd vdd pmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Nlinv3_n lbar3 l3 vss vss nmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Nlsrc3 lbit3 bias vss vss nmos_lvt l=20n nfin=16  $ 8x the 2.5 uA unit
Nlset3 tail_b l3 lbit3 vss nmos_lvt l=20n nfin=8  $ steering switch: half the source, small drop at 20 uA
Nlclr3 tail_a lbar3 lbit3 vss nmos_lvt l=20n nfin=8  $ steering switch: half the source, small drop at 20 uA

* level bit 4: 16 units to tail_b when set, else to tail_a
Nlinv4_p lbar4 l4 vdd vdd pmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Nlinv4_n lbar4 l4 vss vss nmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Nlsrc4 lbit4 bias vss vss nmos_lvt l=20n nfin=32  $ 16x the 2.5 uA unit
Nlset4 tail_b l4 lbit4 vss nmos_lvt l=20n nfin=16  $ steering switch: half the source, small drop at 40 uA
Nlclr4 tail_a lbar4 lbit4 vss nmos_lvt l=20n nfin=16  $ steering switch: half the source, small drop at 40 uA

* level bit 5: 32 units to tail_b when set, else to tail_a
Nlinv5_p lbar5 l5 vdd vdd pmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Nlinv5_n lbar5 l5 vss vss nmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Nlsrc5 lbit5 bias vss vss nmos_lvt l=20n nfin=64  $ 32x the 2.5 uA unit
Nlset5 tail_b l5 lbit5 vss nmos_lvt l=20n nfin=32  $ steering switch: half the source, small drop at 80 uA
Nlclr5 tail_a lbar5 lbit5 vss nmos_lvt l=20n nfin=32  $ steering switch: half the source, small drop at 80 uA

* level sign bit: 64 units to tail_a when set, else to tail_b
Nlinv6_p lbar6 l6 vdd vdd pmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Nlinv6_n lbar6 l6 vss vss nmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Nlsrc6 lbit6 bias vss vss nmos_lvt l=20n nfin=128  $ 64x the 2.5 uA unit
Nlset6 tail_a l6 lbit6 vss nmos_lvt l=20n nfin=64  $ steering switch: half the source, small drop at 160 uA
Nlclr6 tail_b lbar6 lbit6 vss nmos_lvt l=20n nfin=64  $ steering switch: half the source, small drop at 160 uA

* parking with en low
* Each switch ties a steering node to vdd while en is low, where the outputs also sit, so nothing
* conducts. Held by off devices alone, these nodes left the operating point singular when cold.
Npark_a tail_a en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current
Npark_b tail_b en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current
Ntpark0 tbit0 en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current
Ntpark1 tbit1 en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current
Ntpark2 tbit2 en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current
Ntpark3 tbit3 en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current
Ntparka tsega en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current
Ntparkb tsegb en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current
Ntparkc tsegc en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current
Nlpark0 lbit0 en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current
Nlpark1 lbit1 en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current
Nlpark2 lbit2 en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current
Nlpark3 lbit3 en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current
Nlpark4 lbit4 en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current
Nlpark5 lbit5 en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current
Nlpark6 lbit6 en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current

* wire loads
Cw_enb enb vss {wire_cap}
Cw_bias bias vss {wire_cap}
Cw_tail_a tail_a vss {wire_cap}
Cw_tail_b tail_b vss {wire_cap}
Cw_source_a source_a vss {wire_cap}
Cw_source_b source_b vss {wire_cap}
Cw_common common vss {wire_cap}
Cw_outp outp vss {wire_cap}
Cw_outn outn vss {wire_cap}
Cw_tbit0 tbit0 vss {wire_cap}
Cw_tbar0 tbar0 vss {wire_cap}
Cw_tbit1 tbit1 vss {wire_cap}
Cw_tbar1 tbar1 vss {wire_cap}
Cw_tbit2 tbit2 vss {wire_cap}
Cw_tbar2 tbar2 vss {wire_cap}
Cw_tbit3 tbit3 vss {wire_cap}
Cw_tbar3 tbar3 vss {wire_cap}
Cw_tbar5 tbar5 vss {wire_cap}
Cw_sega sega vss {wire_cap}
Cw_segab segab vss {wire_cap}
Cw_segc segc vss {wire_cap}
Cw_segcb segcb vss {wire_cap}
Cw_tsega tsega vss {wire_cap}
Cw_tsegb tsegb vss {wire_cap}
Cw_tsegc tsegc vss {wire_cap}
Cw_lbit0 lbit0 vss {wire_cap}
Cw_lbar0 lbar0 vss {wire_cap}
Cw_lbit1 lbit1 vss {wire_cap}
Cw_lbar1 lbar1 vss {wire_cap}
Cw_lbit2 lbit2 vss {wire_cap}
Cw_lbar2 lbar2 vss {wire_cap}
Cw_lbit3 lbit3 vss {wire_cap}
Cw_lbar3 lbar3 vss {wire_cap}
Cw_lbit4 lbit4 vss {wire_cap}
Cw_lbar4 lbar4 vss {wire_cap}
Cw_lbit5 lbit5 vss {wire_cap}
Cw_lbar5 lbar5 vss {wire_cap}
Cw_lbit6 lbit6 vss {wire_cap}
Cw_lbar6 lbar6 vss {wire_cap}
.ends rx_slicer
