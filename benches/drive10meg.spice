* current drive through 10 Mohm into each input, at about the input's DC level
Rsp     drive_p inp 10meg
Rsn     drive_n inn 10meg
