"""Calquad measurement code: reads ngspice raw files and turns the whole-circuit
transients into the figures of the specification (output power, wake-up,
supply power, symbol errors, INL, I/Q gain imbalance, carrier feedthrough,
sleep current and the start-up figures), and the complex-baseband model."""
