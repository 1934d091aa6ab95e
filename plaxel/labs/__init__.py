"""Graded layout labs, one package each (labN: README.md the handout, starter/, reference/, grader.py)."""
