* VDRV is held at the corner's regulated value through a rhigh divider with about the real
* divider's 520 kohm at FB; the deck joins VDRV to the divider's top, DTOP
.param vref=0.58 vdrvset={(5*vref - vdd)/1.97} ratio={vref/vdrvset}
.param rth=520k rhigh_per_um=3.24k
.param idrv_full={315u + (vdd - 1.2)*225u} idrv_none=20u idrv={idrv_full}

Vsup vdd 0 {vdd}
Vreg reg 0 {vdd}
Vrun run0 0 {vdd}
Vref vref 0 {vref}

Xea fb vref reg run0 gate lock vdd 0 erramp
Xss run0 lock vdrv done gate vdd 0 softstart

* RESERVOIR AND DRIVERS
XCDRV vdrv 0 cap_cmim w=115u l=115u
Isink vdrv 0 {idrv}

* FEEDBACK DIVIDER
XRT dtop fb 0 rhigh w=0.5u l={rth/ratio/rhigh_per_um*1e-6}
XRB fb 0 0 rhigh w=0.5u l={rth/(1 - ratio)/rhigh_per_um*1e-6}
