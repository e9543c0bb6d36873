* ------------------------------------------------------------------------------
* leota_ind.spice   TopMetal2 square spiral, lumped pi model
* ------------------------------------------------------------------------------
* Metal and stack figures are from the SG13G2 Process Specification:
*   TopMetal2 sheet resistance RSTM2 11 mohm/sq (7.5 to 14.5), TC1RSTM2
*   3800 ppm/K (Section 2.13); TopMetal2 thickness TTM2 3.0 um and the
*   dielectric thicknesses under it (Section 2.16); oxide permittivity 4.1,
*   substrate 50 ohm*cm, permittivity 11.9 (Section 1.1, cross-section).
* TopMetal2 bottom above the substrate surface, summed from Section 2.16:
*   STI 0.40 + ILD0 0.64 + M1..M5 2.38 + ILD1..ILD4 2.16 + ILDTM1 0.85
*   + TM1 2.00 + ILTM2 2.80 = 11.23 um.

* The default spiral, 1.5 turns of 24 um track in 180 um, tunes out the
* node capacitance of the extracted core with its wells (1.55 dB TX to ANT
* at ss_hot against 1.48 dB at 225 um) and keeps the whole IP under
* 0.15 mm2.  The sheet resistance is the corner's tm2_rsh.  The half turn
* puts A and B on opposite sides, in line with the signal path.  The 5 um
* space is the TopMetal2 rule for lines wider than 5 um.
.subckt leota_ind A B VSS
+ turns=1.5 dout=180u width=24u space=5u
+ f0=5.8g rsh=11m thick=3u height=11.23u

* ==============================================================================
* Geometry
* ==============================================================================
* din  = dout - 2*n*w - 2*(n-1)*s
* davg = (dout + din)/2,  fill = (dout - din)/(dout + din)
* len  = 4*n*davg  (track length),  area = len*w
.param din   = {dout - 2*turns*width - 2*(turns - 1)*space}
.param davg  = {(dout + din)/2}
.param fill  = {(dout - din)/(dout + din)}
.param len   = {4*turns*davg}
.param area  = {len*width}

* ==============================================================================
* Inductance, current-sheet expression for a square spiral
* ==============================================================================
* Mohan, Hershenson, Boyd, Lee, "Simple accurate expressions for planar spiral
* inductances", IEEE JSSC 34(10), 1999:
*   L = mu0*n^2*davg*c1/2 * (ln(c2/fill) + c3*fill + c4*fill^2)
*   square: c1 = 1.27, c2 = 2.07, c3 = 0.18, c4 = 0.13
.param mu0   = {4e-7*3.14159265}
.param lser  = {mu0*turns**2*davg*1.27/2*(ln(2.07/fill) + 0.18*fill + 0.13*fill**2)}

* ==============================================================================
* Series resistance with skin effect at f0
* ==============================================================================
*   rho   = rsh*t,  delta = sqrt(rho/(3.14159265*f0*mu0))
*   R     = rho*len/(w*delta*(1 - exp(-t/delta)))
* The bottom-face form is kept, which reads high for a strip carrying current
* on both faces.  TC1 is applied to the whole value although R rises only as
* sqrt(rho) once t >> delta, so hot figures err on the lossy side.
.param rho   = {rsh*thick}
.param delta = {sqrt(rho/(3.14159265*f0*mu0))}
.param rser  = {rho*len/(width*delta*(1 - exp(-thick/delta)))}

* ==============================================================================
* Capacitances
* ==============================================================================
*   Cox = eps_ox*area/height, half at each end
*   Cp  = n*w^2*eps_ox/t_ILTM2  (underpass on TopMetal1, A to B)
*   Csi = eps_si*area/dsub, Rsi = rho_si*dsub/area, half the area at each end
* dsub, the depth the substrate current spreads to, is taken equal to dout
* because the return is the tie ring around the spiral.
.param eps0  = 8.854e-12
.param cox   = {4.1*eps0*area/height}
.param cpar  = {turns*width**2*4.1*eps0/2.8u}
.param dsub  = {dout}
.param csi   = {11.9*eps0*area/dsub}
.param rsi   = {0.5*dsub/area}

* ==============================================================================
* Network
* ==============================================================================
Lser   A    mid   {lser}
Rser   mid  B     {rser}   tc1=3.8e-3
Cpar   A    B     {cpar}

Coxa   A    suba  {cox/2}
Csia   suba VSS   {csi/2}
Rsia   suba VSS   {2*rsi}

Coxb   B    subb  {cox/2}
Csib   subb VSS   {csi/2}
Rsib   subb VSS   {2*rsi}

.ends leota_ind
