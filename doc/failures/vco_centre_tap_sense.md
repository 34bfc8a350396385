# Tank current sensed backwards on vosc

Seen: the first build of the `vco` bench's pushing runs (ecbed9e) fed the centre tap from vosc through `vtank vosc ct 0`. ngspice gives a source's branch current into its positive node, so with vosc on that node `-i(vtank)` came out negative. The tuning deck scales its start-up kick by that rest current, so every run on the regulator or on an ideal vosc was kicked the wrong way, and any tail current read from it would have had the wrong sign. The pushing figures printed, but moved by up to 0.35 MHz/V once the kick was mended.

Cause: the feed on vdd has the centre tap on the positive node (`vtank ct 0`), and the new feeds were written the other way round.

Fix: every feed puts the centre tap on vtank's positive node (`vtank ct vosc 0`), and a test holds that for all three feeds (2da754f). The regulator note gives the pushing figures from that commit and names the shift as their resolution.
