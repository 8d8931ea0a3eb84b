* Antenna drive for vin_pp at the pins with 40 uA on the output, fitted to the settled regulation
* points: quadratic in vin_pp about 4.2 Vpp at 27 C, and quadratic in the temperature about 27 C. A
* parameter cannot see the temperature, so the control block adds p_emf_per_k times the warming above
* 27 C and p_emf_per_k2 times its square.
.param emf={1.07326 + 0.400187*(vin_pp - 4.2) - 0.004155*(vin_pp - 4.2)*(vin_pp - 4.2)}
.param emf_per_k={7.0631e-4 + 5.95419e-5*(vin_pp - 4.2) + 8.33059e-5*(vin_pp - 4.2)*(vin_pp - 4.2)}
.param emf_per_k2={1.46969e-6 - 1.47119e-6*(vin_pp - 4.2) - 4.76518e-6*(vin_pp - 4.2)*(vin_pp - 4.2)}
.csparam p_emf={emf}
.csparam p_emf_per_k={emf_per_k}
.csparam p_emf_per_k2={emf_per_k2}
