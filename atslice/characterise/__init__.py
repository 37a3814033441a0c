"""Our characteriser: ngspice on the netlists that signoff extract writes."""
