* acceptance case: a netlist with nothing in it; the case benches hold their own circuit
