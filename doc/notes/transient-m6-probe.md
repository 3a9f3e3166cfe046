# transient bench: M6's current without a device probe

The transient bench printed M6's current at both ends of the swing from `@m.xdut.xota.xm6...[id]`. Once the amplifier is simulated from its extraction, that device no longer exists by that name, ngspice stops, and the function rows fail at every corner.

The bench now drives a replica of M6 (ten 26/1 um nfet_01v8_lvt fingers, as the cell draws it) from `load_out` and `out` through unity-gain controlled sources, and prints the replica's current. A one-off run at ff_hot with both probes in the deck read 789.62 uA from each (schematic). The replica must follow M6's size if M6 changes.
