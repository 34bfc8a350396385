# Temperature header rewritten under a running ngspice

Seen: a pool of pump runs at one corner and -40 C failed in its first run with "unknown subckt: xrref ... sky130_fd_pr__res_generic_po": that ngspice had read the header while another worker was writing it.

Cause: `Setup.header_at` wrote `header_-40C.spice` afresh on every call, truncating the file first. A bench's workers ask for the same temperature at once (the fits' 16 bank codes at 27 C, split over the workers, each call rewriting the file while the other workers' runs read it), so a run could read an empty or partial header. The kit's models then go missing, or, if the file is cut inside the corner's parameter lines, a run could go on with some of them left out.

Fix: the header is written only when its text changes, and then to a file of its own that replaces it whole (`os.replace`), so a reader sees the old file or the new one (test in the runner's tests).
