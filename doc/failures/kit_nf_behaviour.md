# Block figures taken without the kit's ngspice settings

The first block decks and standalone benches ran ngspice without the kit's own initialisation, while signoff runs every simulation with it (`set ngbehavior=hsa`, `set ng_nomodcheck`). The setting changes how the sky130 model wrapper treats a fingered device. Without it the bin and the Vth shift follow the total width, and with it they follow the width of one finger. An nfet of w=20 nf=4 at L 0.15 carries 114.7 uA at Vgs 0.7 V and Vds 0.9 V without it, and 85.4 uA with it. Devices of one finger do not move.

We found it because the first signoff run of `cycles` at tt measured 17.6 mW where the standalone run had given 22.1 mW. The constant-gm core, whose unit devices are fingered, delivered 79 uA on ib_tail instead of 100 uA, and every block fed by it followed.

Every run folder the project writes for itself now carries a `.spiceinit` with the kit's settings (`tomvara/corners.py`), so standalone runs, block decks and signoff agree. The bias cell's Rs was shortened from 10.4 kOhm to 9.2 kOhm (l 3.3 to 2.85 um), which restores 100 uA on ib_tail at tt (`make bias`), 110 uA at slow and 99 uA at fast. The earlier "wide device is not a multiple of its unit" notes on the pumps and the bias describe the model without the setting. Repeated instances are still how the ratios are drawn, and they are right under either behaviour.
