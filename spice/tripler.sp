.subckt tripler C D OUT V2 VSS

* REFILL SWITCHES
XMNC C D V2 VSS sg13_lv_nmos w=8u l=0.13u ng=2   ; source two VDD above the substrate, so only about 0.3 V of overdrive when slow and cold
XMND D C V2 VSS sg13_lv_nmos w=8u l=0.13u ng=2

* OUTPUT SELECTOR
XMPC C D OUT OUT sg13_lv_pmos w=8u l=0.13u ng=2  ; about 260 ohm, n-well on OUT
XMPD D C OUT OUT sg13_lv_pmos w=8u l=0.13u ng=2

* BYPASS
XMBY V2 V2 OUT VSS sg13_lv_nmos w=2u l=0.13u     ; holds OUT within a threshold of V2 at start-up and after a load step

.ends tripler
