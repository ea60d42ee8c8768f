python3 -m benzol.logic
