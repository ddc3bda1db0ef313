* bench reference: 200 uA sunk from IREF, 1 Mohm in parallel
iref iref 0 200u
rref iref 0 1meg
