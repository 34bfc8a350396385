# Two ring edges on one another

When the outer columns and the band were added, the cell's new outer ring had its top edge on the core ring's top edge. Their mcon arrays were centred on different lengths, so the cuts of one lay between those of the other. KLayout reported 388 ct.2 and Magic 393 mcon.2 errors along the top edge.

The core's ring is now drawn on three sides and meets the outer ring's top edge, which carries the only cut array there.
