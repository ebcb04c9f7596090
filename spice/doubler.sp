.subckt doubler A B V2 VDD VSS

* REFILL SWITCHES
XMNA A B VDD VSS sg13_lv_nmos w=6u l=0.13u ng=2  ; about 150 ohm at Vgs = VDD with the source one VDD above the substrate
XMNB B A VDD VSS sg13_lv_nmos w=6u l=0.13u ng=2

* OUTPUT SELECTOR
XMPA A B V2 V2 sg13_lv_pmos w=8u l=0.13u ng=2    ; about 260 ohm, n-well on V2
XMPB B A V2 V2 sg13_lv_pmos w=8u l=0.13u ng=2

* BYPASS
XMBY VDD VDD V2 VSS sg13_lv_nmos w=2u l=0.13u    ; holds V2 within a threshold of VDD at start-up, reverse biased by one VDD in steady state

.ends doubler
