"""gastrel: four-phase delay-locked-loop clock generator on ASAP7.

The Python side of the IP: `gastrel.measure` measures the waveforms that the benches write.
"""
