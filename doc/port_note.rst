Port note
=========

The readout ports the charge-difference switched-capacitor integrator of
Cho and Wise, "A high-performance microflowmeter with built-in self test"
(Sensors and Actuators A, 1993), from a 3 um process on a 10 V supply to
SKY130 on one 1.8 V supply. The published circuit steps the sensor and an
on-chip reference capacitor in opposite directions and integrates the
charge difference on Cf, so the output is VP (Cx - Cref)/Cf. Three things
change in the port.

Single 1.8 V supply with the virtual ground at 0.6 V
----------------------------------------------------

The published design had 10 V of headroom. Here the supply is 1.62 V to
1.98 V over -20 C to 85 C. The input pair is a pfet_01v8_lvt pair whose
common mode, the virtual ground and the output reset level all sit at
VCM = 0.6 V. At ss_cold and 1.62 V the pair needs about 0.65 V of gate
drive, which leaves about 0.35 V across the tail source. A higher VCM would
starve the tail, and a lower one would leave no room below the negative
full-scale output (0.19 V at ff_hot) for the second-stage NMOS. VP and VCM
come from the system reference on the VREFP and VCM pins, because the gain
is VP/Cf and must not follow the supply.

Offset storage on a capacitor (correlated double sampling)
----------------------------------------------------------

The paper relies on 75 dB of open-loop gain and leaves the amplifier offset
and the reset-switch charge in the output (section "Accuracy and
resolution"). Its untrimmed output would not meet a 2 mV offset limit. The
port stores the amplifier offset and the reset level on Cos, a 25 pF
capacitor in series with the inverting input. In reset the amplifier is a
unity-gain follower and Cos charges to its offset. In integrate the loop
through S_FB and Cf restores the same input voltage, so the offset cancels
to within 1/(A beta). The same storage removes the low-frequency part of
the reset noise, which the paper names as the remedy for its reset-switch
noise. Cos is sized for kT/C noise, not for the offset.

MIM unit arrays in place of poly capacitors
-------------------------------------------

The paper traces part of its 4 mV non-linearity to a long polysilicon lead
of about 1 kOhm on one plate of the reference capacitors, whose thermal noise
shows as a capacitance error (section "Accuracy and resolution"). Cref and
Cf are arrays of 20 interdigitated cap_mim_m3_1 units of 0.25 pF each, with
a dummy ring, and are wired in metal. The top plates face the sense node,
so the bottom-plate parasitic of each array lands on a driven node (REFD or
P). Matched units also make Cref track Cf, so the offset with Cx equal to
the corner's Cref is set by unit mismatch alone.
