"""emblin measurement code and behavioural model."""
