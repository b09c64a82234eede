"""Synthetic fits with known gains"""

import numpy as np

from sdpll import model

VDD = 0.7
KPROP = 1.5e9
KSTEP = 12.5e6
ICP1 = 42.5e-6
R_PROP = 4e3
C_PROP = 0.5e-12
I2 = 3.6e-6
CS = 200e-15
OVERLAP = 40e-12


def ring(kprop=KPROP, kstep=KSTEP, base=3.8e9, band=8):
    codes = np.arange(33.0)
    prop = np.linspace(0.1, 0.6, 11)
    return model.Ring(band=band, codes=codes, freq=base + kstep * codes, prop=prop,
                      prop_freq=4.0e9 - kprop * (prop - VDD / 2), prop_rest=VDD / 2)


def pump1(icp1=ICP1, resistance=R_PROP, capacitance=C_PROP):
    prop = np.linspace(0.0, VDD, 15)
    trim = (8 + np.arange(16)) / 16
    return model.Pump1(prop=prop, up=np.full(prop.size, icp1), down=np.full(prop.size, icp1),
                       rest=VDD / 2, resistance=resistance, capacitance=capacitance, trim=trim)


def cells(i2=I2, static=0.0, share_low=0.15, share_high=0.55, threshold=VDD / 2):
    b = np.linspace(0.0, VDD, 71)
    share_b = np.linspace(0.0, VDD, 71)
    share = np.clip((share_high - share_b) / (share_high - share_low), 0.0, 1.0)
    return model.Cells(b=b, up=np.full(b.size, i2), down=np.full(b.size, i2),
                       static=np.where(b < threshold, -static, static), capacitance=CS,
                       threshold=threshold, share_b=share_b, share=share,
                       trim=(8 + np.arange(16)) / 16)


def pulses(overlap=OVERLAP, dead_zone=0.0):
    dt = np.linspace(-200e-12, 200e-12, 81)
    net_up = np.clip(dt - dead_zone, 0.0, None)
    net_down = np.clip(-dt - dead_zone, 0.0, None)
    return model.Pulses(dt=dt, up=np.clip(dt, 0.0, None) + overlap,
                        down=np.clip(-dt, 0.0, None) + overlap, upc=net_up, dnc=net_down)


def fit(**changes):
    parts = {"ring": ring(), "pump1": pump1(), "cells": cells(), "pulses": pulses()}
    parts.update(changes)
    return model.Fit(vdd=VDD, **parts)
