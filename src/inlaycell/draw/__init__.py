"""Drawing primitives: each adds shapes to a Canvas in the kit's layer names."""
