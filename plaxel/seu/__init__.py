"""Radiation bench: the collected-charge pulse of the course specification and its ngspice source."""
