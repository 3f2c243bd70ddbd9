"""Cell side: kit facts, flat netlists, characterisation and Liberty."""
