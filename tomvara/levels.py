"""The oscillator's supply and the controls' rest points on it.

The regulator holds vosc at vref times 23/19. lf_int's preset and lf_prop's
divider are fractions of vosc (their cells), so a deck without the regulator
holds vosc by a source at the set point and puts the controls where the top
level does.
"""
VOSC = 1.42
VI_CENTRE = 0.4225 * VOSC     # lf_int's preset divider
VP_REST = 0.331 * VOSC        # lf_prop's divider
