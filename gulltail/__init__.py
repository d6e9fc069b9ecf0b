"""Gull-Tail measurement package.

Reads the ASCII tables the ngspice benches write with `wrdata` (wavefile) and
measures them: harmonic distortion (thd), sine amplitude and gain (sine),
supply rejection (psrr) and step settling (settle).
"""
