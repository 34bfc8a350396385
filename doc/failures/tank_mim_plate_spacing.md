# Bottom plates too close to the next unit

With the met3 bottom plates 0.2 um beyond each capm, Magic's full rules reported 120 capm.11 errors. Magic wants 1.34 um from a MIM to any met3 that is not its own plate, and the next bit's plate was 1.3 um away at the 6.5 um pitch.

The plates now extend 0.14 um (capm.3's minimum), which leaves 1.36 um. The switches' met3 straps into the inner plates also stop 0.4 um inside their own unit's top edge, so that they keep the same distance from the unit above.
