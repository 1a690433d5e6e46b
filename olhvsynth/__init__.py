"""olhvsynth: 3.3 V thick-oxide row cells for IHP SG13G2."""
