* Stand-in for the model header of signoff, read by the load settings tests and never simulated
