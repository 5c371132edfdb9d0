"""Layout generation with klayout.db: layers, design rules, device primitives, placement, routing."""
