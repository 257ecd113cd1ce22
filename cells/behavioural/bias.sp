* bias, behavioural stand-in: sixteen 20 uA outputs
.subckt bias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 en vdd vss
Rref vdd iref 15k
BG0 vdd ib0 I = 20u*(v(en) > 0.35 ? 1 : 0)
Rl0 ib0 vss 10meg
BG1 vdd ib1 I = 20u*(v(en) > 0.35 ? 1 : 0)
Rl1 ib1 vss 10meg
BG2 vdd ib2 I = 20u*(v(en) > 0.35 ? 1 : 0)
Rl2 ib2 vss 10meg
BG3 vdd ib3 I = 20u*(v(en) > 0.35 ? 1 : 0)
Rl3 ib3 vss 10meg
BG4 vdd ib4 I = 20u*(v(en) > 0.35 ? 1 : 0)
Rl4 ib4 vss 10meg
BG5 vdd ib5 I = 20u*(v(en) > 0.35 ? 1 : 0)
Rl5 ib5 vss 10meg
BG6 vdd ib6 I = 20u*(v(en) > 0.35 ? 1 : 0)
Rl6 ib6 vss 10meg
BG7 vdd ib7 I = 20u*(v(en) > 0.35 ? 1 : 0)
Rl7 ib7 vss 10meg
BG8 vdd ib8 I = 20u*(v(en) > 0.35 ? 1 : 0)
Rl8 ib8 vss 10meg
BG9 vdd ib9 I = 20u*(v(en) > 0.35 ? 1 : 0)
Rl9 ib9 vss 10meg
BG10 vdd ib10 I = 20u*(v(en) > 0.35 ? 1 : 0)
Rl10 ib10 vss 10meg
BG11 vdd ib11 I = 20u*(v(en) > 0.35 ? 1 : 0)
Rl11 ib11 vss 10meg
BG12 vdd ib12 I = 20u*(v(en) > 0.35 ? 1 : 0)
Rl12 ib12 vss 10meg
BG13 vdd ib13 I = 20u*(v(en) > 0.35 ? 1 : 0)
Rl13 ib13 vss 10meg
BG14 vdd ib14 I = 20u*(v(en) > 0.35 ? 1 : 0)
Rl14 ib14 vss 10meg
BG15 vdd ib15 I = 20u*(v(en) > 0.35 ? 1 : 0)
Rl15 ib15 vss 10meg
.ends bias
