# Cleat
