# Pull-downs grounded through the substrate

The bank's pull-downs first had their sources tied by li to a substrate tap beside them and no metal to vss. signoff's LVS refuses a device that reaches its net only through the substrate, and listed all eight.

Each side now has a met1 ground line over the pull-downs' source strips, which leaves the bank at the top over the resistors on met3 and lands on the ring. LVS matched after the change.
