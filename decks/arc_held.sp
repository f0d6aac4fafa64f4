let still_moving = still_moving + (abs(v(${path}) - ${level}) gt ${tolerance})
