# vibtrim measurement code
