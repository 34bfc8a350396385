# Offset case that never reached the count detector

The first `offset_10mhz` case of the logic bench held the oscillator 10 MHz off from the loop's release while the pumps still ran. The phase error then grew without bound, the pumps drove vi to a rail within a few windows, and the vi monitor kept the detector out of lock for the whole case. The case passed, but only through the vi path. A copy with the lock detector's difference cleared every window passed it as well.

We made the stimulus a dead pump as well as an offset oscillator, so vi stays at its release level and only the count windows see the offset (0.64 counts a window). The detector now locks after four windows and loses lock on the count about three windows later. The copy with the cleared difference holds lock for 9214 cycles and fails the case, and it is kept as the planted fault `tests/faults/lock_difference_cleared.patch`.
