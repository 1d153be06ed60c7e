# starting point for the comparator, to be replaced by the sizing method's output
# w is the total width in um, l the length in um, fingers a unit's fingers

[comparator.input]
w = 4.0
l = 0.15
fingers = 2
units = 2

[comparator.tail]
w = 2.0
l = 0.5
fingers = 2

[comparator.reset1]
w = 0.6
l = 0.13
fingers = 1

[comparator.reset2]
w = 0.6
l = 0.13
fingers = 1

[comparator.latch_n]
w = 0.6
l = 0.13
fingers = 1

[comparator.latch_p]
w = 1.2
l = 0.13
fingers = 1

[comparator.latch_tail]
w = 2.4
l = 0.13
fingers = 2

[comparator.clock_n]
w = 0.6
l = 0.13
fingers = 1

[comparator.clock_p]
w = 1.2
l = 0.13
fingers = 1
