"""The integrate-and-fire neuron: sizing, schematic and measurements."""
