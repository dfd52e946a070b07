* DETECTOR
* Strip capacitance, 100 pA of leakage pulled out of IN, and its shot noise. The noise
* comes from a resistor of 2kT/(qI) whose tc1 makes 4kT/R equal 2qI at every temperature,
* copied into IN by a unity current mirror.
.subckt detector in vss cd=10p leak=100p
cstrip in vss {cd}
ileak in vss {leak}
rshot shot vss 517.2985meg tc1=3.331667e-3
vshot shot vss 0
fshot vss in vshot 1
.ends detector
