"""lavra: measurement code and model of the lavra-scan readout channel."""
