* inverter with its n-well on a node of its own
.subckt cell vp a y vn
xmn y a vn vn sg13_lv_nmos w=1u l=0.13u ng=1
xmp y a vp nw sg13_lv_pmos w = 2u l = {0.13u}
rwell nw vp 1k
.ends cell
