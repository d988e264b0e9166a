"""Layout generators for the pump cells."""
