* REELF model parameters: the filter's integrating capacitors and series resistors at the corner
@ELEMENTS@
.control
ac lin 1 1e6 1e6
let w = 2 * pi * 1e6
@MEASURES@
.endc
