# Up and down currents off centre

The first pump built its fixed sources as one wide device and its trimmed units as narrow ones, and the down current came out about 7 % below the up current. The kit's threshold depends on device width, so a 1.5 µm unit does not carry a quarter of a 6 µm device. Every source and reference is now made of identical units with `m=N`.

After that, up still sat about 3 % below down over the window, because the N mirror that feeds the up reference diode has its drain at vbp, about 0.3 V below the down reference, and the up source works at a lower source-drain voltage than its diode. We widened that mirror by 4 %, which centres the two currents, and the worst difference over the window is now 2.2 % at typical, 2.0 % at slow and 3.2 % at fast.
