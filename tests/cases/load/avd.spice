* Stand-in for the doubler netlist, read by the load settings tests and never simulated
