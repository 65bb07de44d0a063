"""LOCFA measurement code and behavioural model."""
