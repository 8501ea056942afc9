"""Titlo: a trimmed 2.4 GHz LC VCO on SKY130.

titlo.trim     production trim (bias code, then band code) from tester readings
titlo.measure  measurements on ngspice wrdata output used by the benches
titlo.model    the model: frequency, KVCO, amplitude and phase noise from block simulations
"""
