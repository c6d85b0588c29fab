"""Leaf-cell generation: rule table, schematic reader, placement and routing models with their two
solver back ends, drawing, LEF, and the generator's benchmark."""
