# Bias: SKY130 bin traps met while sizing

Three problems in the kit's binned models shaped the sizes in the bias block.

- Several multi-finger devices hit bins whose parameters fail BSIM4's check (for example pfet_01v8 W=4 nf=2 L=4 stops with a negative Vsat). Every device in the block is therefore nf=1, with repeated instances where a ratio matters.
- pfet_01v8 W=0.42 L=20 fails its check at ss (Pclm not positive). The start-up pull-up uses W=0.5 L=20.
- Mirrors whose two sides sit in different width bins carry a large systematic ratio error. An nfet_01v8 W=4 diode mirrored into W=50 (both L=8) gave 11.0 uA for 10 uA, against 1.4% for W=8 into W=40. Every mirror in the block is now built of one unit device on both sides, so both sides always share a bin: nfet_01v8 4/16 um for MF, MO, MTD and MT, and pfet_01v8_lvt 2/4 um for the core copies. The idac copies use a 1.2/6.3 um unit, which lies in the same bin as the 2/4 um unit (W 1 to 3 um, L 4 to 8 um).
