# Real-number model of the readout slice and its bench
