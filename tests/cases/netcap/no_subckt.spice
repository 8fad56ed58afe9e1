* capacitors without a subcircuit line
C1 PN VSS 1e-15
