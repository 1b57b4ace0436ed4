* ---------------------------------------------------------------------------
* photodiode.sp  bench model of the pixel photodiode
* ---------------------------------------------------------------------------
* A 25 um2 n-well diode, 10 fF. Dark current 190 pA/cm2 at 25 C, doubling
* every 8 C ("A CMOS Image Sensor Employing a Double Junction Photodiode",
* Table 1), so 0.048 fA at 25 C and 2.3 fA at 70 C.

.subckt rotpix_photodiode PD VSS iph=0 dark=1
CPD   PD VSS 10f
IPH   PD VSS DC {iph}
BDARK PD VSS I = {dark} * 190e-12 * 25e-8 * pow(2, (temper - 25) / 8)
.ends rotpix_photodiode
