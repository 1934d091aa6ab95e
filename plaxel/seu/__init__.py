"""Radiation bench: the collected-charge pulse of the course specification and its ngspice source (pulse), and
the charge-injection bench that bisects the critical charge of every storage node of a storage cell (qcrit,
with its cell descriptions in storage, its netlist mapping in netlist, its decks in deck, the independent
re-simulation in recheck and the report writer in report)."""
