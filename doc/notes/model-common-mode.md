# model bench: the amplifier's common-mode gain is outside A(Vout)

The model takes A(Vout) from the amplifier alone with inn held at AC ground by a large capacitor, so the deck drives the pair with a differential signal. In the macro the loop moves both inputs together, so the amplifier's common-mode gain also enters the closed-loop gain. At most corners this is too small to see. At fs_hot the model reads 9.8598 against the whole macro's 9.8519, and the `model_gain` row reads 0.080 % (0.073 % at fs_hot_rhigh, at most 0.011 % elsewhere, schematic netlists).

Separating the blocks is not the cause. On the same amplifier deck, swapping the ideal sinks and bias currents for the real DAC and bias blocks moves the model's gain only from 9.8598 to 9.8589. When we drive inn with the same AC as inp on that deck, we get the common-mode gain Ac directly. At fs_hot it runs from -3.9 at the bottom of the swing to +1.1 at the top. The open-loop deck reads Ad + Ac/2. With both in the closed loop, G = (Ad + Ac/2)/(1 + beta (Ad - Ac/2)), and the model gives 9.8519, within 0.001 % of the macro.

The model leaves this term out, so part of the gain row's margin at fs_hot is the amplifier's common-mode rejection, not a modelling error in the blocks.
