* the logic's output stage, as a kit sg13g2_buf_1 at tt and 1.2 V
* drives it (ngspice runs of the kit's netlist); a line reaches the
* circuit only through its resistance, never from an ideal source

* output resistance 10 mV off each rail: 1.73 kOhm high, 0.98 kOhm low;
* a switching line takes the pull-up's, the larger
.param logic_high_r=1.7k logic_low_r=1k logic_r=1.7k

* buf_1 into seg3_on's gates (8.5 um) switches 20-80% in 113 ps rising and
* 46 ps falling; these ramps through logic_r give 116 and 48 ps there
.param logic_rise=0.12n logic_fall=0.08n
