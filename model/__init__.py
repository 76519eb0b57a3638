"""Loop model of the digitizer's duty-cycle AGC: block equations with parameters simulated at the corner."""
