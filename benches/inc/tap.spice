* tap: the resistor-string DAC tap's source impedance, 20 kOhm of the kit's high-resistance poly
* (res_high_po W 1 um, L 58 um: 19.9 kOhm at tt). Ports: LEVEL (ideal level) VIN VSS.
.subckt tap LEVEL VIN VSS
XR LEVEL VIN VSS sky130_fd_pr__res_high_po W=1 L=58 mult=1 m=1
.ends tap
