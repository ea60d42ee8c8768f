python3 -m benzol.model
