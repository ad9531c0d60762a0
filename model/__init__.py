"""Python model of the modulator and its measurement code."""
