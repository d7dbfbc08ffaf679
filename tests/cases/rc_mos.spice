* a MOS cell as Magic writes it: net pieces joined by R, C between nets of unequal values
.subckt mos D G S B
X0 D__label0xt0 G S B sg13_lv_nmos w=1.25u l=0.13u
X1 D__label0xt1 G S B sg13_lv_nmos w=1.25u l=0.13u
Rw0 D D__label0xt0 10.5
Rw1 D D__label0xt1 12.5
Cw0 B D__label0xt0 1e-15
Cw1 B G 5e-15
Cw2 D__label0xt1 G 2e-15
Cw3 G D__label0xt0 0.25f
Cw4 S D 3e-15
Cw5 S G 7e-15
Cw6 G 0 0.5f
.ends
