"""howrip measurements: tone amplitude, trip point and the rectifier law (formula (1))."""
