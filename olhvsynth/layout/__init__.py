"""From a read netlist to drawn shapes: folding, placement, routing and drawing."""
