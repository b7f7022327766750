* Whole-circuit fixture: supplies, references and load

* corner's own MIM unit, so the die centres on the corner's Cref
.param cap_unit = {sw_cap_mim_ca*(11.03 + sw_cap_mim_dw*1e6)*(11.03 + sw_cap_mim_dw*1e6)}
* Cref and Cf as built: the deck sets cref_wiring and cf_wiring, from the
* extraction on the drawn core and zero on the schematic, because the system
* calibrates the absolute Cref.
.param cref_corner = {20*cap_unit + cref_wiring}
.param cf_corner = {20*cap_unit + cf_wiring}
.param vp_nominal = 0.9

* The default gmin of 1 pS across every junction would put a few pA on the
* floating nodes, as much as their junction leakage at ff_hot.
.options gmin=1e-15

* supply ramped from zero, and the references with it
Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0

* System references through their decoupling. Their 10 us time constant sets
* the start of every clocked bench: CLK holds reset until 105 us, so that VCM
* and VREFP sit within 5 uV of their final values by the end of the fourth
* integrate at 139.99 us.
Vcm_ref vcm_src 0 pwl(0 0 1u {0.6 + 0})
Rcm_ref vcm_src vcm 100
Ccm_ref vcm 0 100n
Vp_ref vrefp_src 0 pwl(0 0 1u {0.9 + 0})
Rp_ref vrefp_src vrefp 100
Cp_ref vrefp 0 100n

* output into the next stage
Cload out 0 35p

Xdut vdd vss vcm vrefp clk exc sense out readout
