# CI time: one whole-converter run a corner

The CI run of commit f181907 took 115 minutes on 8 cores, about 350 to 410 core-minutes. The adc bench was one
58 us transient of the whole macro at each corner (63 to 73 minutes each), and a trim sample took 83 to 459 s
with up to 15 ngspice processes on the 8 cores.
