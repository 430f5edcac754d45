"""The CAM tag array and its DPI synapse."""
