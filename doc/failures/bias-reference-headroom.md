# Bias reference core left in triode

The first constant-gm core used lvt devices with l = 100 nm. Its reference current moved by ±7.5 % over 0.665 to 0.735 V at tt, 25 C, in an operating-point sweep of the bias alone. The stack of the PMOS diode (0.43 V) and the NMOS gate left the eight-times device Nref2 with 0.11 V across it, so it ran in triode and its current followed the supply. The core was rebuilt from slvt devices at about 1.25 uA a fin with l = 80 nm. Nref2 then has about 0.35 V across it, and the same sweep gives -2.4 % and +2.2 % at 0.665 V and 0.735 V.
