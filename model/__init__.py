"""emblin behavioural model: stages fitted from testbench results and their cascade."""
