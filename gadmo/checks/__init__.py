"""Layout checks that signoff does not make."""
