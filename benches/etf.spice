* Electrothermal filter bench model

* The sensor of the testbenches, not part of the macro. A voltage of kth volts per watt of heater power
* stands for the heater temperature and drives the near end of a thermal RC line whose far end is at
* ambient (0 V). The line's RC product follows T^1.8 at the simulator temperature, so the diffusivity
* follows T^-1.8 (0.88 cm2/s at 300 K). A current drive would add 45 deg at every frequency.

* One thermal section: len of line with its capacitance on the far node
.subckt thermal_section a b params: len=1u
.param rth_per_m=1e9 diffusivity=0.88e-4
r1 a b r={rth_per_m*len*((temper+273.15)/300)**1.8} noisy=0
c1 b 0 {len/(diffusivity*rth_per_m)}
.ends thermal_section

* One thermocouple group: its share of the Seebeck voltage and of the 7.1 kOhm
.subckt thermopile_segment a b tap nwell params: seebeck=1m noisy=1
e1 inner a tap 0 {seebeck/8}
r1 inner b 887.5 noisy={noisy}
* n-well junction at each end: the capacitance of a 10 by 10 um dpantenna at 0.75 V of reverse bias
* (64.9 fF of area and 2.6 fF of perimeter). The kit's diode itself stopped conversions on a time step
* too small, and its capacitance moves by only 3% over the thermopile's bias range.
c1 a nwell 67.4f
c2 b nwell 67.4f
.ends thermopile_segment

* Heater power to temperature (kth) and thermocouple voltage (seebeck), shared by both sensors
.param kth=405 seebeck=1m

.subckt etf hin hlo etfp etfn mid nwell params: noisy=1

* Heater and its power as a temperature
rheater hin hlo 288
bdrive t0 0 v={kth*v(hin,hlo)*v(hin,hlo)/288}
xbody t0 etfp etfn mid nwell etf_body noisy={noisy}
.ends etf

* The sensor with its thermal drive gated, for the charge bench. While gate is at 0 V the line is driven
* by a constant power (W) in place of the heater's, and at 1 V by the heater as in etf; the heater
* stays an electrical load throughout.
.subckt etf_gated hin hlo etfp etfn mid nwell gate params: noisy=1 power=2.5m
rheater hin hlo 288
bdrive t0 0 v={kth*(v(gate)*v(hin,hlo)*v(hin,hlo)/288 + (1-v(gate))*power)}
xbody t0 etfp etfn mid nwell etf_body noisy={noisy}
.ends etf_gated

* Thermal line and thermopile, driven at t0 by the heater temperature
.subckt etf_body t0 etfp etfn mid nwell params: noisy=1

* Thermal line, tapped 12 um from the heater, 300 um long
* Sections are 1 um up to 48 um and then grow by 1.3, which keeps the tap phase within 0.1 deg of the law.
xl1 t0 t1 thermal_section len=1u
xl2 t1 t2 thermal_section len=1u
xl3 t2 t3 thermal_section len=1u
xl4 t3 t4 thermal_section len=1u
xl5 t4 t5 thermal_section len=1u
xl6 t5 t6 thermal_section len=1u
xl7 t6 t7 thermal_section len=1u
xl8 t7 t8 thermal_section len=1u
xl9 t8 t9 thermal_section len=1u
xl10 t9 t10 thermal_section len=1u
xl11 t10 t11 thermal_section len=1u
xl12 t11 tap thermal_section len=1u
xl13 tap t13 thermal_section len=1u
xl14 t13 t14 thermal_section len=1u
xl15 t14 t15 thermal_section len=1u
xl16 t15 t16 thermal_section len=1u
xl17 t16 t17 thermal_section len=1u
xl18 t17 t18 thermal_section len=1u
xl19 t18 t19 thermal_section len=1u
xl20 t19 t20 thermal_section len=1u
xl21 t20 t21 thermal_section len=1u
xl22 t21 t22 thermal_section len=1u
xl23 t22 t23 thermal_section len=1u
xl24 t23 t24 thermal_section len=1u
xl25 t24 t25 thermal_section len=1u
xl26 t25 t26 thermal_section len=1u
xl27 t26 t27 thermal_section len=1u
xl28 t27 t28 thermal_section len=1u
xl29 t28 t29 thermal_section len=1u
xl30 t29 t30 thermal_section len=1u
xl31 t30 t31 thermal_section len=1u
xl32 t31 t32 thermal_section len=1u
xl33 t32 t33 thermal_section len=1u
xl34 t33 t34 thermal_section len=1u
xl35 t34 t35 thermal_section len=1u
xl36 t35 t36 thermal_section len=1u
xl37 t36 t37 thermal_section len=1u
xl38 t37 t38 thermal_section len=1u
xl39 t38 t39 thermal_section len=1u
xl40 t39 t40 thermal_section len=1u
xl41 t40 t41 thermal_section len=1u
xl42 t41 t42 thermal_section len=1u
xl43 t42 t43 thermal_section len=1u
xl44 t43 t44 thermal_section len=1u
xl45 t44 t45 thermal_section len=1u
xl46 t45 t46 thermal_section len=1u
xl47 t46 t47 thermal_section len=1u
xl48 t47 t48 thermal_section len=1u
xl49 t48 t49 thermal_section len=1.3u
xl50 t49 t50 thermal_section len=1.69u
xl51 t50 t51 thermal_section len=2.2u
xl52 t51 t52 thermal_section len=2.86u
xl53 t52 t53 thermal_section len=3.72u
xl54 t53 t54 thermal_section len=4.84u
xl55 t54 t55 thermal_section len=6.29u
xl56 t55 t56 thermal_section len=8.18u
xl57 t56 t57 thermal_section len=10.63u
xl58 t57 t58 thermal_section len=13.82u
xl59 t58 t59 thermal_section len=17.97u
xl60 t59 t60 thermal_section len=23.36u
xl61 t60 t61 thermal_section len=30.37u
xl62 t61 t62 thermal_section len=39.48u
xl63 t62 t63 thermal_section len=51.32u
xl64 t63 0 thermal_section len=33.97u

* Thermopile from etfn to etfp, hot junctions on the tap, midpoint on mid
* Its n-well diodes add about 27 mdeg at 115 kHz. kth and seebeck give 1.2 mVpp of fundamental at 25 C and 2.5 mW.
xs1 etfn p1 tap nwell thermopile_segment seebeck={seebeck} noisy={noisy}
xs2 p1 p2 tap nwell thermopile_segment seebeck={seebeck} noisy={noisy}
xs3 p2 p3 tap nwell thermopile_segment seebeck={seebeck} noisy={noisy}
xs4 p3 mid tap nwell thermopile_segment seebeck={seebeck} noisy={noisy}
xs5 mid p5 tap nwell thermopile_segment seebeck={seebeck} noisy={noisy}
xs6 p5 p6 tap nwell thermopile_segment seebeck={seebeck} noisy={noisy}
xs7 p6 p7 tap nwell thermopile_segment seebeck={seebeck} noisy={noisy}
xs8 p7 etfp tap nwell thermopile_segment seebeck={seebeck} noisy={noisy}
.ends etf_body
