"""The differential-pair-integrator synapse with its pulse extender."""
