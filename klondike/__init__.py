"""klondike-column: measurements and model."""
