"""Writers of a drawn cell's views."""
