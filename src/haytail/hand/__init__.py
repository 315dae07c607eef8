"""Hand sizing of the input pairs."""
