"""Views written from the drawn cells: CDL reading, LEF."""
