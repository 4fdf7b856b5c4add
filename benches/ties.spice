* tie-offs for codes 32768 and 20480 and bank 16

.subckt code_ties high low hp0 hp1 hp2 hp3 hp4 hp5 hp6 hp7 hp8 hp9 hp10 hp11 hp12 hp13 hp14 hp15
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 bank0 bank1 bank2 bank3 bank4
rhp0 hp0 low 1k
rhp1 hp1 low 1k
rhp2 hp2 low 1k
rhp3 hp3 low 1k
rhp4 hp4 low 1k
rhp5 hp5 low 1k
rhp6 hp6 low 1k
rhp7 hp7 low 1k
rhp8 hp8 low 1k
rhp9 hp9 low 1k
rhp10 hp10 low 1k
rhp11 hp11 low 1k
rhp12 hp12 low 1k
rhp13 hp13 low 1k
rhp14 hp14 low 1k
rhp15 hp15 high 1k
rgp0 gp0 low 1k
rgp1 gp1 low 1k
rgp2 gp2 low 1k
rgp3 gp3 low 1k
rgp4 gp4 low 1k
rgp5 gp5 low 1k
rgp6 gp6 low 1k
rgp7 gp7 low 1k
rgp8 gp8 low 1k
rgp9 gp9 low 1k
rgp10 gp10 low 1k
rgp11 gp11 low 1k
rgp12 gp12 high 1k
rgp13 gp13 low 1k
rgp14 gp14 high 1k
rgp15 gp15 low 1k
rbank0 bank0 low 1k
rbank1 bank1 low 1k
rbank2 bank2 low 1k
rbank3 bank3 low 1k
rbank4 bank4 high 1k
.ends code_ties
